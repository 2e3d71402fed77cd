# Noise path known answers

import numpy as np
import pytest

from lepod import model, modelbench
from lepod.measure import MeasureError

KT = model.BOLTZMANN * 300.0
F_REF = 250e6
F_VCO = 7.5e9


def lock_values():
    """A loop near the tt lock point: Kpd 6.8 uA/rad, 331 MHz/V, the filter of the netlist."""
    gm = 6.8e-6 / (0.6 * 0.4e-9 * F_REF)
    return model.LoopValues(kvco_hz_per_v=331e6, amplitude_v=0.6, gm_s=gm, pulse_s=0.4e-9,
                            pulse_delay_s=0.5e-9)


def asymptotes(values, f):
    """|G| far below crossover (C1 + C2 integrates) and far above (C2 alone)."""
    w = 2 * np.pi * f
    kv = 2 * np.pi * values.kvco_hz_per_v
    below = values.kpd_a_per_rad * kv / (w ** 2 * (values.c1_f + values.c2_f))
    above = values.kpd_a_per_rad * kv / (w ** 2 * values.c2_f)
    return below, above


LOW, HIGH = 1e3, 1e10


def test_sampler_kt_over_c_in_band():
    # Two 28.3 fF hold caps: 2kT/C differential, one independent sample a reference cycle
    variance = 2 * KT / 28.3e-15
    spectrum = model.sampled_noise(variance, 0.6, F_REF)
    closed = 10 * np.log10(variance / 0.6 ** 2 / F_REF)
    print("closed form %.2f dBc/Hz" % closed)
    assert closed == pytest.approx(-144.9, abs=0.05)
    out = model.loop_noise(lock_values(), np.array([1e4, 1e5]),
                           {"sampler": ("detector", spectrum)})["sampler"]
    assert model.phase_to_ssb(out) == pytest.approx([-144.9, -144.9], abs=0.05)


def test_halved_kt_over_c_is_caught():
    variance = 2 * KT / 28.3e-15
    half = model.sampled_noise(variance / 2, 0.6, F_REF)
    assert model.phase_to_ssb(half) == pytest.approx(-147.9, abs=0.05)


def test_detector_source_low_pass():
    values = lock_values()
    _, above = asymptotes(values, HIGH)
    out = model.loop_noise(values, np.array([LOW, HIGH]), {"d": ("detector", 1.0)})["d"]
    assert out[0] == pytest.approx(1.0, rel=1e-4)
    assert out[1] == pytest.approx(above ** 2, rel=0.02)


def test_reference_takes_n_squared_in_band():
    values = lock_values()
    s_ref = model.ssb_to_phase(model.reference_phase_noise(1e4))
    out = model.loop_noise(values, np.array([1e4]), {"ref": ("detector", 30 ** 2 * s_ref)})
    assert model.phase_to_ssb(out["ref"])[0] == pytest.approx(-130 + 20 * np.log10(30), abs=0.05)


def test_oscillator_high_pass():
    values = lock_values()
    below, _ = asymptotes(values, LOW)
    out = model.loop_noise(values, np.array([LOW, HIGH]), {"v": ("oscillator", 1.0)})["v"]
    assert out[0] == pytest.approx(1 / below ** 2, rel=0.02)
    assert out[1] == pytest.approx(1.0, rel=1e-3)


def test_current_source_low_pass_over_kpd():
    values = lock_values()
    kv = 2 * np.pi * values.kvco_hz_per_v
    out = model.loop_noise(values, np.array([LOW, HIGH]), {"i": ("current", 1.0)})["i"]
    assert out[0] == pytest.approx(1 / values.kpd_a_per_rad ** 2, rel=1e-3)
    w = 2 * np.pi * HIGH
    assert out[1] == pytest.approx((kv / (w ** 2 * values.c2_f)) ** 2, rel=0.02)


def test_vctrl_source_band_pass():
    values = lock_values()
    kv = 2 * np.pi * values.kvco_hz_per_v
    out = model.loop_noise(values, np.array([LOW, HIGH]), {"f": ("vctrl", 1.0)})["f"]
    w_low, w_high = 2 * np.pi * LOW, 2 * np.pi * HIGH
    assert out[0] == pytest.approx((w_low * (values.c1_f + values.c2_f)
                                    / values.kpd_a_per_rad) ** 2, rel=0.02)
    assert out[1] == pytest.approx((kv / w_high) ** 2, rel=1e-3)


def test_output_source_passes_unshaped():
    out = model.loop_noise(lock_values(), np.array([LOW, HIGH]), {"o": ("output", 3.0)})["o"]
    assert out == pytest.approx([3.0, 3.0])


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        model.loop_noise(lock_values(), np.array([1e4]), {"x": ("sampled", 1.0)})


def test_every_source_is_in_the_total():
    f = np.logspace(4, 8, 41)
    spectra = {name: np.full_like(f, level) for name, level
               in [("vco", 1e-16), ("ref", 4e-16), ("sampler", 2e-17), ("pulser", 3e-17)]}
    jitter, total, without = model.jitter_by_source(f, spectra, 3.75e9)
    assert set(jitter) == set(spectra)
    for name in spectra:
        rest = {key: value for key, value in spectra.items() if key != name}
        _, partial, _ = model.jitter_by_source(f, rest, 3.75e9)
        assert total ** 2 - partial ** 2 == pytest.approx(jitter[name] ** 2, rel=1e-9)
    assert without ** 2 == pytest.approx(total ** 2 - jitter["ref"] ** 2, rel=1e-9)


def test_sampling_jitter_in_band():
    # 100 fs at each sample: (2 pi f sigma)^2 per sample over f_ref
    spectrum = model.sampling_jitter_noise(100e-15, F_VCO, F_REF)
    closed = 10 * np.log10((2 * np.pi * F_VCO * 100e-15) ** 2 / F_REF)
    assert closed == pytest.approx(-130.5, abs=0.05)
    assert model.phase_to_ssb(spectrum) == pytest.approx(closed, abs=1e-9)


def test_tank_noise_matches_the_isf_form():
    c, a, white = 0.6e-12, 0.8, 1e-22
    theta = 2 * np.pi * np.arange(24) / 24
    isf = model.oscillator_phase_noise(np.array([1e6]), np.cos(theta) / (c * a),
                                       np.full(24, white))
    assert model.tank_phase_noise(1e6, white, c, a) == pytest.approx(isf[0], rel=1e-9)


def test_injection_lock_high_pass():
    s = model.injection_locked_noise(np.array([1e6, 150e6, 1e11]), 1.0, 150e6)
    assert s == pytest.approx([(1e6 / 150e6) ** 2, 0.5, 1.0], rel=1e-4)


def sampler_record(f_tank=7.55e9, gain=0.6, zero=0.7, offset=0.02, swing=0.8, vdd=1.2):
    """Tank, sampling clock, gate pulse and held input of eight trim dwells."""
    ends = [7e-9 + 4e-9 * k for k in range(8)]
    time = np.arange(0, ends[-1] + 1e-9, 1e-12)
    w = 2 * np.pi * f_tank
    tp = vdd / 2 + swing / 2 * np.sin(w * time)
    tn = vdd / 2 - swing / 2 * np.sin(w * time)
    edges = np.array([2.3e-9 + 4e-9 * k for k in range(1, 9)])
    clks = np.full_like(time, vdd)
    pulse = np.zeros_like(time)
    held = np.zeros_like(time)
    for edge in edges:
        clks[(time >= edge) & (time < edge + 2e-9)] = 0.0
        pulse[(time >= edge + 0.5e-9) & (time < edge + 0.9e-9)] = vdd
        phase = (w * edge) % (2 * np.pi)
        held[time >= edge + 50e-12] = swing * (gain * np.sin(phase - zero) + offset)
    return {"time": time, "v(tp)": tp, "v(tn)": tn, "v(clks)": clks, "v(pulse)": pulse,
            "v(hp)": vdd / 2 + held / 2, "v(hn)": vdd / 2 - held / 2}, ends


def test_sampled_share_known_answer():
    raw, ends = sampler_record()
    share = modelbench.sampled_share(raw, ends, 1.2)
    print("share %.4f, zero %.4f rad" % (share.gain, share.zero))
    assert share.gain == pytest.approx(0.6, rel=0.02)
    assert share.zero == pytest.approx(0.7, abs=0.05)
    assert share.swing == pytest.approx(0.8, rel=0.01)


def test_sampled_share_without_turn_fails():
    raw, ends = sampler_record(f_tank=7.5e9)
    with pytest.raises(SystemExit):
        modelbench.sampled_share(raw, ends, 1.2)


@pytest.mark.parametrize("garble", ["missing", "nan"])
def test_sampled_share_garbled_fails(garble):
    raw, ends = sampler_record()
    if garble == "missing":
        del raw["v(pulse)"]
    else:
        raw["v(tp)"][5000] = np.nan
    with pytest.raises((KeyError, MeasureError, SystemExit)):
        modelbench.sampled_share(raw, ends, 1.2)


def divider_record(window=12e-9, f_out=3.75e9):
    """Divider at 3.75 GHz whose mean level and ct differ at its rising and falling crossings."""
    time = np.arange(0, window, 0.5e-12)
    w = 2 * np.pi * f_out
    a, level, lift, b = 0.3, 0.55, 0.02, 0.35
    differential = 2 * a * np.sin(w * time)
    common = level + lift * np.cos(w * time)
    out = b * np.sin(w * time - 1.0) + 0.05 * np.sin(2 * (w * time - 1.0))
    raw = {"time": time, "v(dp)": common + differential / 2, "v(dn)": common - differential / 2,
           "v(ct)": 0.3 + 0.1 * np.cos(w * time), "v(outp)": 0.9 + out / 2,
           "v(outn)": 0.9 - out / 2}
    expected = modelbench.Crossing(ct=0.4, divider_level=level + lift,
                                   divider_slew=2 * a * w, buffer_slew=(b + 0.1) * w)
    return raw, expected


def test_output_crossing_known_answer():
    raw, expected = divider_record()
    found = modelbench.output_crossing(raw, 12e-9 - 1e-12)
    assert found.ct == pytest.approx(expected.ct, rel=0.01)
    assert found.divider_level == pytest.approx(expected.divider_level, rel=0.005)
    assert found.divider_slew == pytest.approx(expected.divider_slew, rel=0.01)
    assert found.buffer_slew == pytest.approx(expected.buffer_slew, rel=0.01)


@pytest.mark.parametrize("garble", ["missing", "nan_dp", "nan_ct"])
def test_output_crossing_garbled_fails(garble):
    raw, _ = divider_record()
    if garble == "missing":
        del raw["v(ct)"]
    else:
        raw["v(%s)" % garble[4:]][-100] = np.nan
    with pytest.raises((KeyError, MeasureError, SystemExit)):
        modelbench.output_crossing(raw, 12e-9 - 1e-12)


def test_first_edge_lands_after_a_lock_crossing():
    from lepod import loopbench
    bench = object.__new__(loopbench.Bench)
    bench.vdd = 1.2
    f = 7.49e9
    time = np.arange(0, 6e-9, 0.5e-12)
    w = 2 * np.pi * f
    edge = 5.0e-9
    ref = np.clip((time - edge) / 100e-12, 0, 1) * 1.2
    first, second = loopbench.LOCK_CROSSING
    raw = {"time": time, "v(ref)": ref, "v(%s)" % first: 0.6 + 0.2 * np.sin(w * time + 0.4),
           "v(%s)" % second: 0.6 - 0.2 * np.sin(w * time + 0.4)}
    delay = bench.first_edge(raw, 2e-9, f, 10e-12)

    # The moved edge sits 10 ps after a rising crossing of first - second, not the falling one
    moved = edge + 50e-12 + delay - 2e-9
    crossing = (-0.4) / w
    after = (moved - crossing) % (1 / f)
    assert after == pytest.approx(10e-12, abs=0.2e-12)
    del raw["v(ref)"]
    with pytest.raises(KeyError):
        bench.first_edge(raw, 2e-9, f, 10e-12)

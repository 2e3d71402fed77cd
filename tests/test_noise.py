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


def test_clock_path_jitter_adds_stages_as_powers():
    # 2 mV over 20 V/ns and 1 mV over 10 V/ns: 100 fs each, 141 fs together
    sigma = model.clock_path_jitter([4e-6, 1e-6], [20e9, -10e9])
    assert sigma == pytest.approx(np.sqrt(2) * 100e-15, rel=1e-9)
    assert model.clock_path_jitter([4e-6], [10e9]) == pytest.approx(200e-15, rel=1e-9)
    with pytest.raises(ValueError):
        model.clock_path_jitter([4e-6, 1e-6], [20e9])


def test_slow_delay_noise_known_answer():
    # 1e-30 s^2/Hz of delay at 7.5 GHz: (2 pi 7.5e9)^2 * 1e-30 = 2.22e-9 rad^2/Hz
    assert model.slow_delay_noise(1e-30, F_VCO) == pytest.approx(2.2207e-9, rel=1e-4)


def test_cycle_current_noise_weights_by_the_isf():
    phases = 2 * np.pi * np.arange(12) / 12
    assert model.cycle_current_noise(phases, np.full(12, 3e-23)) == pytest.approx(3e-23)

    # Noise only at the crossing counts twice its share, only at the peak not at all
    at_crossing = np.zeros(12)
    at_crossing[0] = 1.2e-22
    assert model.cycle_current_noise(phases, at_crossing) == pytest.approx(2e-23)
    at_peak = np.zeros(12)
    at_peak[3] = 1.2e-22
    assert model.cycle_current_noise(phases, at_peak) == pytest.approx(0.0, abs=1e-40)


def test_lock_corner_from_dividing_codes():
    # Codes 0 to 7 run from 3.95 down to 3.25 GHz; 0 to 5 divide, 4 is kept at 3.55 GHz. The
    # low edge lies halfway to code 6, the high edge half a step past code 0.
    free = 3.95e9 - 0.1e9 * np.arange(8)
    low, high, corner = model.lock_corner(free, [True] * 6 + [False] * 2, 4)
    assert low == pytest.approx(3.40e9)
    assert high == pytest.approx(4.00e9)
    assert corner == pytest.approx(np.sqrt(0.45e9 * 0.15e9), rel=1e-9)


def test_lock_corner_is_adler_when_centred():
    # Edges at 3.75 -+ 0.3 GHz, kept code 0.1 GHz off centre: sqrt(0.3^2 - 0.1^2)
    free = np.array([4.2e9, 4.0e9, 3.85e9, 3.65e9, 3.5e9, 3.3e9])
    low, high, corner = model.lock_corner(free, [False, True, True, True, True, False], 2)
    assert (low, high) == pytest.approx((3.4e9, 4.1e9))
    free = np.array([4.1e9, 3.95e9, 3.85e9, 3.6e9, 3.55e9, 3.4e9])
    low, high, corner = model.lock_corner(free, [False, True, True, True, True, False], 2)
    assert (low, high) == pytest.approx((3.475e9, 4.025e9))
    assert corner == pytest.approx(np.sqrt((4.025e9 - 3.85e9) * (3.85e9 - 3.475e9)))


def test_lock_corner_needs_a_dividing_kept_code():
    with pytest.raises(ValueError):
        model.lock_corner(np.linspace(4e9, 3.3e9, 8), [True] * 4 + [False] * 4, 5)


def test_divider_noise_form_known_answer():
    # 1e-22 A^2/Hz into 0.6 pF at 0.5 V: 1e-22 / (2 (0.3 pC)^2 (2 pi 1 MHz)^2) = 1.41e-11,
    # -111.5 dBc/Hz; a 200 MHz corner passes (1/200)^2 of it at 1 MHz
    free = model.tank_phase_noise(1e6, 1e-22, 0.6e-12, 0.5)
    assert model.phase_to_ssb(free) == pytest.approx(-111.5, abs=0.05)
    passed = model.injection_locked_noise(1e6, free, 200e6)
    assert model.phase_to_ssb(passed) == pytest.approx(-111.5 - 46.02, abs=0.05)


def chain_record(slews, crossings, vdd=1.2):
    """Ramps through vdd/2 at the given times and slews, alternately rising and falling."""
    time = np.arange(0, 3e-9, 0.1e-12)
    record = {"time": time}
    for k, (slew, at) in enumerate(zip(slews, crossings)):
        sign = 1 if k % 2 == 0 else -1
        record["n%d" % k] = np.clip(vdd / 2 + sign * slew * (time - at), 0, vdd)
    return record


def test_edge_slews_follow_the_chain():
    slews = [12e9, 27e9, 21e9, 22e9, 21e9, 42e9]
    crossings = [1.05e-9, 1.08e-9, 1.12e-9, 1.15e-9, 1.19e-9, 1.22e-9]
    record = chain_record(slews, crossings)
    found, last = modelbench.edge_slews(record, ["n%d" % k for k in range(6)], 1.2, 0.9e-9)
    assert found == pytest.approx(slews, rel=0.01)
    assert last == pytest.approx(1.22e-9, abs=0.2e-12)

    # A stage that never switches after the edge stops the bench
    record["n3"] = np.zeros_like(record["time"])
    with pytest.raises(SystemExit):
        modelbench.edge_slews(record, ["n%d" % k for k in range(6)], 1.2, 0.9e-9)


def test_split_stage_noise_known_answer():
    # Output floor 1e-14 V^2/Hz to 1 GHz plus 1e-9/f of flicker, a gain of 5 to the input
    frequency = np.logspace(4, 12, 161)
    output = np.where(frequency <= 1e9, 1e-14, 1e-14 * (1e9 / frequency) ** 2) + 1e-9 / frequency
    referred = output / 25
    offsets = np.array([1e4, 1e5, 1e6])
    slow, rest = modelbench.split_stage_noise(frequency, np.sqrt(output), np.sqrt(referred),
                                              offsets)
    floor = 1e-14 + 1e-17
    expected = (1e-9 / offsets + 1e-14 - floor) / 25
    assert slow == pytest.approx(expected, rel=0.01)
    total = np.trapezoid(output, frequency)
    flicker = np.trapezoid(np.clip(output - floor, 0, None)[frequency <= 1e8],
                           frequency[frequency <= 1e8])
    assert rest == pytest.approx(total - flicker, rel=1e-6)
    assert rest == pytest.approx(1e-14 * 2e9, rel=0.05)


def test_divider_cycle_points_and_amplitude():
    f_out, amplitude, level = 3.75e9, 0.54, -0.2
    time = np.arange(0, 12e-9, 0.5e-12)
    w = 2 * np.pi * f_out
    raw = {"time": time, "v(dp)": level + amplitude / 2 * np.sin(w * time),
           "v(dn)": level - amplitude / 2 * np.sin(w * time)}
    tank = modelbench.divider_cycle(raw, 12e-9 - 1e-12, count=4)
    assert tank.amplitude == pytest.approx(amplitude, rel=0.002)
    differences = [positive - negative for positive, negative in tank.points]
    assert differences == pytest.approx([0.0, amplitude, 0.0, -amplitude], abs=0.005)
    assert tank.points[1][0] == pytest.approx(level + amplitude / 2, abs=0.003)

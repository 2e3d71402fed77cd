# Phase-domain model known answers

import os
import subprocess
import sys

import numpy as np
import pytest

from lepod import measure, model, modelbench
from lepod.deck import ROOT
from lepod.rawfile import RawFileError, read_plots

F_REF = 250e6


def type_two(delay=0.0, bandwidth=1e6):
    """A loop with its unity gain at the geometric mean of zero and pole, C1/C2 = 20."""
    r, c1, c2 = 2.7e3, 60e-12, 3e-12
    w_zero = 1 / (r * c1)
    w_pole = (c1 + c2) / (r * c1 * c2)
    ratio = w_pole / w_zero
    values = model.LoopValues(kvco_hz_per_v=300e6, amplitude_v=0.5, gm_s=1e-4, pulse_s=1e-12,
                              pulse_delay_s=delay - 0.5e-12, r_ohm=r, c1_f=c1, c2_f=c2)

    # Scale the gain so that |G| = 1 at sqrt(wz * wp): K = wc^2 / sqrt(ratio)
    w_c = np.sqrt(w_zero * w_pole)
    gain = w_c ** 2 / np.sqrt(ratio)
    kv = 2 * np.pi * values.kvco_hz_per_v
    values.gm_s = gain * (c1 + c2) / kv / (values.amplitude_v * values.pulse_s * F_REF)
    margin = np.degrees(np.arctan(np.sqrt(ratio)) - np.arctan(1 / np.sqrt(ratio)))
    return values, w_c / (2 * np.pi), margin


def test_type_two_loop_closed_form():
    values, f_c, margin = type_two()
    print("closed form: %.4f MHz, %.3f deg" % (f_c / 1e6, margin))
    bandwidth, found = model.bandwidth_and_margin(values)
    assert bandwidth == pytest.approx(f_c, rel=1e-4)
    assert found == pytest.approx(margin, abs=0.05)
    assert margin == pytest.approx(65.38, abs=0.01)


def test_delay_takes_its_phase_at_crossover():
    values, f_c, margin = type_two(delay=0.9e-9)
    bandwidth, found = model.bandwidth_and_margin(values)
    assert bandwidth == pytest.approx(f_c, rel=1e-4)
    assert found == pytest.approx(margin - 360 * f_c * 0.9e-9, abs=0.05)


def test_sampled_form_approaches_continuous_at_low_bandwidth():
    values, f_c, margin = type_two(delay=0.9e-9)
    bandwidth, found = model.sampled_bandwidth_and_margin(values)
    print("sampled: %.4f MHz, %.3f deg against %.4f MHz, %.3f deg"
          % (bandwidth / 1e6, found, f_c / 1e6, margin - 360 * f_c * 0.9e-9))
    assert bandwidth == pytest.approx(f_c, rel=0.02)
    assert found == pytest.approx(margin - 360 * f_c * 0.9e-9, abs=1.0)


def test_sampling_costs_margin_near_the_reference():
    # With the reference ten times the bandwidth the sampled loop loses margin that the
    # continuous one keeps
    values, f_c, margin = type_two()
    values.gm_s *= values.f_ref_hz / (10 * f_c)
    values.f_ref_hz = 10 * f_c
    _, continuous = model.bandwidth_and_margin(values)
    _, sampled = model.sampled_bandwidth_and_margin(values)
    assert sampled < continuous - 2


def test_flat_floor_integral():
    f = np.logspace(4, 8, 50)
    s = model.ssb_to_phase(np.full_like(f, -150.0))
    expected = np.sqrt(2e-15 * (1e8 - 1e4)) / (2 * np.pi * 3.75e9)
    assert model.integrated_jitter(f, s, 3.75e9) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(18.98e-15, rel=1e-3)


def test_slope_integral():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB a decade: S = 2e-10 * 1e12 / f^2
    f = np.logspace(4, 8, 9)
    s = 2e-10 * 1e12 / f ** 2
    expected = np.sqrt(2e2 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * 3.75e9)
    assert model.integrated_jitter(f, s, 3.75e9) == pytest.approx(expected, rel=1e-3)


def test_jitter_needs_the_whole_band():
    f = np.logspace(5, 8, 10)
    with pytest.raises(ValueError):
        model.integrated_jitter(f, np.full_like(f, 1e-15), 3.75e9)
    f = np.logspace(4, 8, 10)
    bad = np.full_like(f, 1e-15)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        model.integrated_jitter(f, bad, 3.75e9)


def test_reference_profile():
    assert model.reference_phase_noise(1e4) == pytest.approx(-130.0)
    assert model.reference_phase_noise(1e5) == pytest.approx(-140.0)
    assert model.reference_phase_noise(1e6) == pytest.approx(-150.0)
    assert model.reference_phase_noise(50e6) == pytest.approx(-150.0)


def ideal_oscillator(kicks, charge, q_max, frequency=7.5e9, amplitude=0.4, step=0.5e-12):
    """v = A cos(wt + phi), each kick of charge q at phase theta moving phi by -sin(theta) q/q_max."""
    w = 2 * np.pi * frequency
    time = np.arange(0, kicks[-1] + 20 / frequency, step)
    phase = np.zeros_like(time)
    offset = 0.0
    for kick in kicks:
        theta = w * kick + offset
        offset += -np.sin(theta) * charge / q_max
        phase[time >= kick] = offset
    return time, amplitude * np.cos(w * time + phase)


def test_isf_of_an_ideal_sinusoidal_oscillator():
    frequency, q_max, charge = 7.5e9, 0.7e-12, 10e-15
    period = 1 / frequency
    kicks = 2e-9 + np.arange(24) * (12 + 1 / 24) * period
    time, wave = ideal_oscillator(kicks, charge, q_max, frequency)
    rising = measure.differential_crossings(time, wave, np.zeros_like(wave))
    phases, shifts = measure.kick_phase_shifts(rising, kicks)
    isf = shifts / charge * q_max

    # A rising crossing of cos is at theta = -pi/2, so the shift is +cos of the phase after it
    assert isf == pytest.approx(np.cos(phases), abs=0.01)
    assert np.sqrt(np.mean(isf ** 2)) == pytest.approx(1 / np.sqrt(2), rel=0.01)
    print("ideal oscillator: ISF rms %.4f" % np.sqrt(np.mean(isf ** 2)))


def test_isf_phase_noise_matches_the_white_noise_formula():
    # L = rms^2 * S / (2 q^2 w^2) with rms = 1/sqrt(2)
    q_max, white = 0.7e-12, 1e-22
    theta = 2 * np.pi * np.arange(24) / 24
    s = model.oscillator_phase_noise(np.array([1e6]), np.cos(theta) / q_max,
                                     np.full(24, white))
    expected = 0.5 * white / (2 * q_max ** 2 * (2 * np.pi * 1e6) ** 2)
    assert model.phase_to_ssb(s)[0] == pytest.approx(10 * np.log10(expected), abs=0.01)


def test_flicker_of_a_symmetric_source_cancels():
    # An amplitude even about the waveform's extremes leaves no mean with an odd ISF
    theta = 2 * np.pi * np.arange(24) / 24
    h = np.cos(theta)
    even = np.abs(np.sin(theta))[None, :, None] * 1e-18
    skew = (1 + np.cos(theta))[None, :, None] * 1e-18
    s_even = model.oscillator_phase_noise(np.array([1e4]), h, np.zeros(24), even)
    s_skew = model.oscillator_phase_noise(np.array([1e4]), h, np.zeros(24), skew)
    assert s_even[0] < 1e-6 * s_skew[0]


def test_sine_fit_finds_amplitude_and_zero():
    phases = np.linspace(0, 2 * np.pi, 17)[:-1] + 0.1
    values = 0.6 * np.sin(phases - 1.2) + 0.01
    amplitude, zero, offset = measure.sine_fit(phases, values)
    assert (amplitude, zero, offset) == pytest.approx((0.6, 1.2, 0.01), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(np.full(8, 0.3), values[:8])


def detector_table(slope_sign=1.0, zero=0.0):
    held = np.linspace(-0.6, 0.6, 13)
    charge = slope_sign * 4e-15 * np.clip((held - zero) / 0.3, -1, 1)
    return held, charge


@pytest.mark.parametrize("slope_sign", [1.0, -1.0])
def test_measured_detector_corrects_either_polarity(slope_sign):
    held, charge = detector_table(slope_sign)
    values = model.LoopValues(kvco_hz_per_v=300e6, amplitude_v=0.6, gm_s=0, pulse_s=0.4e-9,
                              pulse_delay_s=0.5e-9, held_v=held, charge_c=charge)
    assert values.pulse_current(0.05) < 0 < values.pulse_current(-0.05)
    # 4 fC over 0.3 V, times 0.6 V/rad, once a reference cycle
    assert values.kpd_a_per_rad == pytest.approx(4e-15 / 0.3 * 0.6 * F_REF, rel=1e-9)


@pytest.mark.parametrize("slope_sign", [1.0, -1.0])
def test_each_side_of_lock_reads_its_own_side_of_the_characteristic(slope_sign):
    # Twice the charge below the zero: a lead must draw on the steep side when the charge rises
    # with the held input, and on the shallow side when it falls
    held = np.linspace(-0.6, 0.6, 13)
    charge = slope_sign * 4e-15 * np.where(held < 0, 2, 1) * held / 0.3
    values = model.LoopValues(kvco_hz_per_v=300e6, amplitude_v=0.6, gm_s=0, pulse_s=0.4e-9,
                              pulse_delay_s=0.5e-9, held_v=held, charge_c=charge)
    lead = values.pulse_current(0.5) * values.pulse_s
    lag = values.pulse_current(-0.5) * values.pulse_s
    steep = 4e-15 * 2 * 0.6 * np.sin(0.5) / 0.3
    assert lead == pytest.approx(-steep if slope_sign > 0 else -steep / 2, rel=1e-9)
    assert lag == pytest.approx(steep / 2 if slope_sign > 0 else steep, rel=1e-9)


def test_detector_offset_moves_the_lock_point():
    held, charge = detector_table(zero=0.06)
    values = model.LoopValues(kvco_hz_per_v=300e6, amplitude_v=0.6, gm_s=0, pulse_s=0.4e-9,
                              pulse_delay_s=0.5e-9, held_v=held, charge_c=charge)
    assert values.pulse_current(0.0) == pytest.approx(0.0, abs=1e-12)
    assert values.kpd_a_per_rad == pytest.approx(
        4e-15 / 0.3 * 0.6 * np.cos(np.arcsin(0.1)) * F_REF, rel=1e-6)


def test_detector_without_a_zero_fails():
    held = np.linspace(-0.6, 0.6, 13)
    with pytest.raises(ValueError):
        model.LoopValues(kvco_hz_per_v=300e6, amplitude_v=0.6, gm_s=0, pulse_s=0.4e-9,
                         pulse_delay_s=0.5e-9, held_v=held, charge_c=np.full(13, 1e-15))


def test_frequency_step_is_absorbed_without_phase_error():
    values, _, _ = type_two(delay=0.9e-9, bandwidth=4e6)
    values.gm_s *= 4
    errors = model.step_response(values, 2000, frequency_step_hz=0.3e6)
    # the oscillator runs fast, so it first leads, and the integral path takes the error out
    assert errors[5] > errors[0]
    assert abs(errors[-1]) < 1e-15
    down = model.step_response(values, 2000, frequency_step_hz=-0.3e6)
    assert down[5] == pytest.approx(-errors[5], rel=1e-6)


def test_phase_step_from_a_state():
    values, _, _ = type_two(delay=0.9e-9)
    values.gm_s *= 4
    start = model.LoopState(phase_s=2e-12)
    errors = model.step_response(values, 400, start, phase_step_s=8e-12)
    assert errors[0] == pytest.approx(10e-12)
    assert abs(errors[-1]) < 0.05e-12


def test_filter_values_from_impedance():
    r, c1, c2 = 2.7e3, 60e-12, 3e-12
    f = np.array([1e3, 1e9])
    s = 2j * np.pi * f
    z = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    assert modelbench.filter_values(f, z) == pytest.approx((r, c1, c2), rel=1e-3)
    with pytest.raises(SystemExit):
        modelbench.filter_values(f, np.array([np.nan, z[1]]))
    with pytest.raises(SystemExit):
        modelbench.filter_values(f, -z)


def test_truncated_noise_raw_fails(tmp_path):
    # A noise plot with a device term listed twice, then the same file cut short
    lines = ["Title: noise", "Date: now", "Plotname: Noise Spectral Density Curves",
             "Flags: real", "No. Variables: 3", "No. Points: 2", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tonoise_m1_flicker\tvoltage",
             "\t2\tonoise_m1_flicker\tvoltage", "Values:",
             " 0\t1e4", "\t1e-9", "\t2e-9", " 1\t1e5", "\t3e-10", "\t4e-10"]
    whole = tmp_path / "whole.raw"
    whole.write_text("\n".join(lines) + "\n")
    plot = read_plots(whole, repeats=True)[0]
    assert plot["onoise_m1_flicker"] == pytest.approx([1e-9, 3e-10])
    with pytest.raises(RawFileError):
        read_plots(whole)
    cut = tmp_path / "cut.raw"
    cut.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(RawFileError):
        read_plots(cut, repeats=True)


@pytest.mark.parametrize("netlist", [None, "garbled"])
def test_bench_fails_on_a_missing_or_garbled_netlist(tmp_path, netlist):
    path = tmp_path / "netlist.spice"
    if netlist:
        path.write_text(".subckt vco tp tn\nthis is not a device line\n")
    header = ROOT / "benches" / "corners" / "tt.spice"
    env = dict(os.environ, SIGNOFF_NETLIST=str(path), SIGNOFF_HEADER=str(header),
               SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, "-m", "lepod.modelbench"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout[-500:], result.stderr[-500:])
    assert result.returncode != 0
    assert "jitter_ps" not in result.stdout


class FakePlot:
    def __init__(self, data):
        self.data = data
        self.variables = tuple(data)

    def __getitem__(self, name):
        return self.data[name]


def test_device_noise_takes_each_device_total_once():
    plot = FakePlot({
        "frequency": np.array([1e4]), "onoise_spectrum": np.array([5.0]),
        "onoise_n.xvco.xm3.nsg13_lv_nmos": np.array([3.0]),
        "onoise_n.xvco.xm3.nsg13_lv_nmos_flicker": np.array([2.0]),
        "onoise_n.xvco.xm3.nsg13_lv_nmos_idid": np.array([1.0]),
        "onoise_n.xbias.xrdegen.nr1": np.array([4.0]),
        "onoise_n.xbias.xrdegen.nr1_thermal": np.array([4.0]),
    })
    found = modelbench.device_noise(plot)
    assert found == {"n.xvco.xm3.nsg13_lv_nmos": pytest.approx([9.0]),
                     "n.xbias.xrdegen.nr1": pytest.approx([16.0])}


@pytest.mark.parametrize("slope_sign", [1.0, -1.0])
def test_detector_table_takes_the_half_turn_where_the_loop_holds(slope_sign):
    phases = (0.3 + 2 * np.pi * np.arange(21) / 21) % (2 * np.pi)
    held = 0.5 * np.sin(phases - 0.5)
    charge = slope_sign * 40e-15 * (held - 0.05)
    table_held, table_charge, lock = modelbench.lock_side(phases, held, charge)
    assert np.all(np.diff(table_held) > 0)
    assert np.all(slope_sign * np.diff(table_charge) > 0)

    # The charge falls as the phase grows through its zero at a held input of 0.05 V
    centre = 0.5 + np.pi if slope_sign > 0 else 0.5
    expected = centre - slope_sign * np.arcsin(0.1)
    assert (lock - expected + np.pi) % (2 * np.pi) - np.pi == pytest.approx(0.0, abs=0.01)


def tt_filter_at(crossover, tuning_r=0.0, tuning_c=0.0):
    """The tt filter with its gain set for the crossover without a tuning network."""
    values = model.LoopValues(kvco_hz_per_v=417e6, amplitude_v=0.5, gm_s=1e-4, pulse_s=0.4e-9,
                              pulse_delay_s=-0.2e-9, r_ohm=2691, c1_f=60.07e-12,
                              c2_f=3.023e-12)
    for _ in range(40):
        bandwidth, _ = model.bandwidth_and_margin(values)
        values.gm_s *= (crossover / bandwidth) ** 1.3
    values.tuning_r_ohm, values.tuning_c_f = tuning_r, tuning_c
    return values


def margin_loss(tuning_r, tuning_c):
    _, alone = model.bandwidth_and_margin(tt_filter_at(4.6e6))
    _, loaded = model.bandwidth_and_margin(tt_filter_at(4.6e6, tuning_r, tuning_c))
    return alone - loaded


def test_no_tuning_network_keeps_the_filter_margin():
    values = tt_filter_at(4.6e6)
    bandwidth, margin = model.bandwidth_and_margin(values)
    print("filter alone: %.4f MHz, %.3f deg" % (bandwidth / 1e6, margin))
    assert bandwidth == pytest.approx(4.6e6, rel=1e-4)

    # Zero at 0.985 MHz, pole at 20.55 MHz
    assert margin == pytest.approx(65.30, abs=0.01)
    assert model.state_space(values)[0].shape == (3, 3)
    _, sampled = model.sampled_bandwidth_and_margin(values)
    assert sampled == pytest.approx(margin, abs=0.5)


def test_tuning_network_costs_its_margin():
    loss = margin_loss(4e3, 1e-12)
    print("4 kOhm into 1 pF costs %.2f deg at 4.6 MHz" % loss)
    assert 9.0 < loss < 10.5


@pytest.mark.parametrize("tuning_r, tuning_c", [(8e3, 1e-12), (2e3, 1e-12), (4e3, 2e-12),
                                                (4e3, 0.5e-12)])
def test_tuning_network_loss_follows_r_and_c(tuning_r, tuning_c):
    # A factor of 2 in either value moves the loss out of the 4 kOhm, 1 pF window
    loss = margin_loss(tuning_r, tuning_c)
    print("%.0f Ohm into %.2f pF costs %.2f deg" % (tuning_r, tuning_c * 1e12, loss))
    assert not 9.0 < loss < 10.5
    assert (loss > 10.5) == (tuning_r * tuning_c > 4e-9)


def test_tuning_capacitor_without_resistor_joins_c2():
    loaded = tt_filter_at(4.6e6, 0.0, 1e-12)
    joined = tt_filter_at(4.6e6)
    joined.gm_s = loaded.gm_s
    joined.c2_f += 1e-12
    assert model.bandwidth_and_margin(loaded) == pytest.approx(
        model.bandwidth_and_margin(joined), rel=1e-9)
    assert model.state_space(loaded)[0].shape == (3, 3)


def test_state_space_carries_the_tuning_network():
    # The sampled form steps the four-state space, the continuous form multiplies transfers
    values = tt_filter_at(4.6e6, 4e3, 1e-12)
    assert model.state_space(values)[0].shape == (4, 4)
    continuous = model.bandwidth_and_margin(values)
    sampled = model.sampled_bandwidth_and_margin(values)
    print("continuous %.4f MHz, %.2f deg; sampled %.4f MHz, %.2f deg"
          % (continuous[0] / 1e6, continuous[1], sampled[0] / 1e6, sampled[1]))
    assert sampled[0] == pytest.approx(continuous[0], rel=0.01)
    assert sampled[1] == pytest.approx(continuous[1], abs=0.5)


def test_frequency_step_is_absorbed_through_the_tuning_network():
    values = tt_filter_at(4.6e6, 4e3, 1e-12)
    errors = model.step_response(values, 3000, frequency_step_hz=0.3e6)
    assert errors[5] > errors[0]
    assert abs(errors[-1]) < 1e-15

    # vtune starts where it is given, so a vtune below vctrl slows the oscillator at first
    state = model.LoopState(vctrl_v=0.0, vtune_v=-1e-3)
    slowed = model.step_response(values, 3, state)
    assert slowed[1] < 0


def series_network(f, r, c, filter_set=(2691, 60.07e-12, 3.023e-12)):
    s = 2j * np.pi * f
    return 1 / (r + 1 / (s * c)), 1 / (1 + s * r * c), filter_set


def test_tuning_fit_recovers_a_series_network():
    f = modelbench.TUNING_FREQUENCIES
    fit = modelbench.tuning_fit(f, *series_network(f, 4022, 1.067e-12))
    print("fit %.1f Ohm, %.4f pF, pole %.2f MHz" % (fit.r, fit.c * 1e12, fit.pole / 1e6))
    assert fit.r == pytest.approx(4022, rel=1e-6)
    assert fit.c == pytest.approx(1.067e-12, rel=1e-6)
    assert fit.pole == pytest.approx(37.09e6, rel=1e-3)


def test_tuning_fit_fails_on_poor_data():
    f = modelbench.TUNING_FREQUENCIES
    admittance, transfer, filter_set = series_network(f, 4022, 1.067e-12)

    # vtune read through a second pole at 40 MHz
    with pytest.raises(SystemExit):
        modelbench.tuning_fit(f, admittance, transfer / (1 + 1j * f / 40e6), filter_set)

    # most of the capacitance behind a second resistor of 20 kOhm, vtune read as the series
    # network nearest to it
    s = 2j * np.pi * f
    split = 1 / (4022 + 1 / (s * 0.3e-12 + 1 / (20e3 + 1 / (s * 0.77e-12))))
    with pytest.raises(SystemExit, match="admittance off by 5"):
        modelbench.tuning_fit(f, split, 1 / (1 + s * 6477 * 0.833e-12), filter_set)

    # a failed measure, and a network with its sign swapped
    broken = admittance.copy()
    broken[4] = np.nan
    with pytest.raises(SystemExit):
        modelbench.tuning_fit(f, broken, transfer, filter_set)
    with pytest.raises(SystemExit):
        modelbench.tuning_fit(f, -admittance, transfer, filter_set)

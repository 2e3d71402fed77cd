# Loop plant

import json
from pathlib import Path

import pytest

from lepod.plant import Controls, Parameters, Plant

CASE = Path(__file__).parent / "cases" / "logic_nominal.json"
F_LOCK = 7.5e9


def parameters(**changes):
    """The nominal case without pulls unless a test gives them."""
    data = json.loads(CASE.read_text())
    data.update(buffer_off_pull_hz=0.0, trim_pull_hz=[0.0] * 8, sel_pull_hz=0.0,
                gm_start_charge_c=[0.0] * 4)
    data.update(changes)
    return Parameters.from_dict(data)


def running(**changes):
    values = dict(band=8, gm=1, en_bias=1, en_vco=1, en_buf=1, en_div=1, rst=0, hold=0b100)
    values.update(changes)
    return Controls(**values)


def exact_bands():
    # Band 8 sits exactly at 7.5 GHz and band 9 at 7.68 GHz
    bands = [7.0e9 + 62.5e6 * i for i in range(16)]
    bands[9] = 7.68e9
    return bands


def collect(plant, controls, cycles):
    edges = []
    for _ in range(cycles):
        edges += plant.step(controls).edges
    return edges


def test_count_at_known_frequency():
    plant = Plant(parameters(f_vmid_hz=exact_bands()), start_cycles=0.5)
    edges = collect(plant, running(band=8), 960)
    rising = [time for time, level in edges if level == 1]
    # 3.84 us at 7.5 GHz is 28800 oscillator cycles, 120 cnt periods
    assert len(rising) == 120
    plant = Plant(parameters(f_vmid_hz=exact_bands()), start_cycles=0.5)
    edges = collect(plant, running(band=9), 1000)
    assert len([1 for _, level in edges if level == 1]) == 128


def test_edge_order_and_timing():
    plant = Plant(parameters(f_vmid_hz=exact_bands()), start_cycles=0.5, cnt_delay_s=1e-9)
    edges = collect(plant, running(band=8), 100)
    times = [time for time, _ in edges]
    levels = [level for _, level in edges]
    # First crossing is the falling one at 120 cycles, then half periods of 16 ns
    assert levels[0] == 0
    assert times[0] == round((120 - 0.5) / F_LOCK * 1e12 + 1000)
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert all(abs((b - a) - 16000) <= 1 for a, b in zip(times, times[1:]))


def test_hold_levels_move_frequency_and_window():
    params = parameters(f_vmid_hz=exact_bands())
    plant = Plant(params, start_cycles=0.5)
    low = plant.step(running(hold=0b010))
    assert low.low and not low.high
    assert low.frequency_hz == pytest.approx(F_LOCK - 0.3 * params.kvco_hz_per_v[8], rel=1e-9)
    high = plant.step(running(hold=0b001))
    assert high.high and not high.low
    assert high.frequency_hz == pytest.approx(F_LOCK + 0.3 * params.kvco_hz_per_v[8], rel=1e-9)
    middle = plant.step(running(hold=0b100))
    assert not middle.low and not middle.high
    with pytest.raises(ValueError):
        plant.step(running(hold=0b011))


def test_helper_pulls_to_lock():
    plant = Plant(parameters(), start_cycles=17.2)
    controls = running(band=7, hold=0, en_cp=1, en_pfd=1)
    for _ in range(2500):
        step = plant.step(controls)
    assert step.frequency_hz == pytest.approx(F_LOCK, abs=0.2e6)


def test_sampling_loop_corrects_phase_both_ways():
    for start in (0.15, -0.15):
        plant = Plant(parameters(f_vmid_hz=exact_bands()), start_cycles=start)
        controls = running(band=8, hold=0, en_gm=1)
        first = plant.step(controls)
        assert first.phase_error_s == pytest.approx(start / F_LOCK, rel=1e-6)
        for _ in range(400):
            step = plant.step(controls)
        assert abs(step.phase_error_s) < 0.1e-12


def test_divider_codes_and_silence():
    params = parameters(f_vmid_hz=exact_bands())
    plant = Plant(params, start_cycles=0.5)
    assert not params.dividing_trim_codes[0] and params.dividing_trim_codes[3]
    assert collect(plant, running(sel=1, trim=0), 200) == []
    assert len(collect(plant, running(sel=1, trim=3), 200)) > 0
    assert len(collect(plant, running(sel=0, trim=0), 200)) > 0
    plant.follow_drive = True
    rising = [1 for _, level in collect(plant, running(sel=1, trim=0), 1000) if level == 1]
    assert len(rising) == 250
    plant.chain_rate = 0.0
    assert collect(plant, running(), 200) == []


def test_parameter_file_must_be_exact():
    data = json.loads(CASE.read_text())
    Parameters.from_dict(data)
    for broken in ({k: v for k, v in data.items() if k != "vwhi"},
                   dict(data, extra=1.0),
                   dict(data, f_vmid_hz=data["f_vmid_hz"][:15]),
                   dict(data, dividing_trim_codes=[1] * 8),
                   dict(data, vdd="1.2")):
        with pytest.raises(ValueError):
            Parameters.from_dict(broken)


@pytest.mark.parametrize("band, start", [(7, 54.2), (8, 3.9), (9, 61.9)])
def test_helper_sees_each_feedback_edge_once(band, start):
    # Release the helper from vhi, so the frequency moves within many periods
    plant = Plant(parameters(), start_cycles=start)
    for _ in range(20):
        plant.step(running(band=band, hold=0b001))
    announced = []
    feedback_edges = plant._feedback_edges

    def counted(chain_start, f_start, helper):
        times = feedback_edges(chain_start, f_start, helper)
        announced.append(len(times))
        return times

    plant._feedback_edges = counted
    controls = running(band=band, hold=0, en_cp=1, en_pfd=1)
    first = None
    for _ in range(2500):
        chain = plant.chain
        plant.step(controls)
        if first is None:
            first = chain
        passed = sum(1 for index in range(int(first // 30) - 1, int(plant.chain // 30) + 2)
                     if first < index * 30 + plant.fb_phase <= plant.chain)
        # An edge is announced one period early or late at most, and never twice
        assert abs(sum(announced) - passed) <= 1
    assert plant.step(controls).frequency_hz == pytest.approx(F_LOCK, abs=0.2e6)


def test_tuning_network_delays_the_frequency_behind_vctrl():
    # From vctrl 0.1 V above vtune with the loop idle, vtune takes charge from C2 with a
    # time constant of 1 ns, so the first cycle runs between the two levels' frequencies
    results = {}
    for name, changes in [("alone", {}), ("network", dict(tuning_r_ohm=1e3, tuning_c_f=1e-12))]:
        params = parameters(f_vmid_hz=exact_bands(), **changes)
        plant = Plant(params, start_cycles=0.0)
        plant.v1 = plant.v2 = params.vmid + 0.1
        results[name] = (params, plant.step(running(hold=0)), plant)
    params, alone, _ = results["alone"]
    _, network, plant = results["network"]
    kvco = params.kvco_hz_per_v[8]
    print("alone %.4f MHz, network %.4f MHz above band 8"
          % ((alone.frequency_hz - F_LOCK) / 1e6, (network.frequency_hz - F_LOCK) / 1e6))
    assert alone.frequency_hz == pytest.approx(F_LOCK + 0.1 * kvco, rel=1e-9)
    assert F_LOCK + 0.05 * kvco < network.frequency_hz < F_LOCK + 0.1 * kvco

    # C2 gives vtune its share of charge, and C1 then pulls both back up through R
    assert plant.vtune < plant.v2 < params.vmid + 0.1
    assert plant.vtune == pytest.approx(plant.v2, abs=5e-3)


def test_parameter_file_takes_the_tuning_network():
    data = json.loads(CASE.read_text())
    params = Parameters.from_dict(dict(data, tuning_r_ohm=1.1e3, tuning_c_f=0.7e-12))
    values = params.loop_values(8, 1)
    assert (values.tuning_r_ohm, values.tuning_c_f) == (1.1e3, 0.7e-12)
    with pytest.raises(ValueError):
        Parameters.from_dict(dict(data, tuning_r_ohm="1k"))


def test_state_pulls_move_frequency():
    print("vcobuf off, trim codes and sel each move the held frequency by their pull")
    trims = [0.1e6 * code for code in range(8)]
    params = parameters(f_vmid_hz=exact_bands(), buffer_off_pull_hz=0.5e6, trim_pull_hz=trims,
                        sel_pull_hz=-0.2e6)
    plant = Plant(params, start_cycles=0.5)
    assert plant.step(running(trim=3)).frequency_hz == pytest.approx(F_LOCK + 0.3e6, abs=1)
    assert plant.step(running(trim=6, sel=1)).frequency_hz == pytest.approx(F_LOCK + 0.4e6, abs=1)
    assert plant.step(running(trim=6, en_buf=0)).frequency_hz == pytest.approx(F_LOCK + 0.5e6, abs=1)


def test_stopped_buffer_silences_divider_path():
    print("sel = 1 counts nothing while vcobuf is off, and counts again once it is on")
    plant = Plant(parameters(f_vmid_hz=exact_bands()), start_cycles=0.5)
    assert collect(plant, running(sel=1, trim=3, en_buf=0), 100) == []
    assert len(collect(plant, running(sel=1, trim=3), 100)) > 0
    assert len(collect(plant, running(sel=0, trim=3, en_buf=0), 100)) > 0


def test_start_charge_moves_vctrl_once():
    print("a -30 fC start charge at the gm cell's enable lowers vctrl by about 30 fC over C1 + C2")
    charge = -30e-15
    values = []
    for start in (0.0, charge):
        params = parameters(f_vmid_hz=exact_bands(), gm_start_charge_c=[start] * 4,
                            detector_charge_c=[[0.0] * 25] * 4)
        plant = Plant(params, start_cycles=0.0)
        for _ in range(200):
            plant.step(running(hold=0, en_gm=1))
        values.append(plant.v1)
    params = parameters()
    assert values[1] - values[0] == pytest.approx(charge / (params.c1_f + params.c2_f), rel=0.02)


def test_detector_table_limits_and_sign():
    print("charge follows the table, holds its end values beyond it, and falls through its zero")
    params = parameters()
    held = params.detector_held_v
    assert params.detector_charge(1, held[-1] * 3) == pytest.approx(params.detector_charge_c[1][-1])
    assert params.detector_charge(1, held[0] * 3) == pytest.approx(params.detector_charge_c[1][0])
    assert params.detector_charge(1, 0.01) < 0 < params.detector_charge(1, -0.01)
    flipped = parameters(detector_charge_c=[[-q for q in row] for row in params.detector_charge_c])
    assert flipped.detector_charge(1, 0.01) < 0 < flipped.detector_charge(1, -0.01)


def test_holding_code_needs_a_running_divider():
    print("a code that holds division but cannot start it divides only when reached while dividing")
    plant = Plant(parameters(f_vmid_hz=exact_bands()), start_cycles=0.5)
    plant.holding_codes = (6,)
    assert len(collect(plant, running(sel=1, trim=5), 100)) > 0
    assert len(collect(plant, running(sel=1, trim=6), 100)) > 0
    assert collect(plant, running(sel=1, trim=6, en_buf=0), 10) == []
    assert collect(plant, running(sel=1, trim=6), 100) == []

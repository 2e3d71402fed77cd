# Divider drive and stress tests

import numpy as np
import pytest

from lepod import divstress
from lepod.measure import MeasureError

NETLIST = """** test netlist
.subckt other a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt pair dp dn bias vss
*.PININFO dp:B dn:B bias:B vss:B
XM1 dp gp vss vss sg13_lv_nmos w=40u l=0.13u ng=8 m=1
XM2 dn gn vss vss sg13_lv_nmos w=40u
+ l=0.13u ng=8 m=1
XR1 bias gp vss rppd w=0.5e-6 l=16e-6 m=1 b=0
XM3 top bias dp dp sg13_lv_pmos w=2u l=0.13u ng=1 m=1
.ends
"""


def test_subcircuit_devices_flatten_nets(tmp_path):
    print("MOS of one subcircuit, ports mapped to the instance's nets and inner nets prefixed")
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    devices = divstress.subcircuit_devices([path], "pair", "xdiv",
                                           {"dp": "dp", "dn": "dn", "bias": "vlo", "vss": "0"})
    assert [device.name for device in devices] == ["xdiv.xm1", "xdiv.xm2", "xdiv.xm3"]
    first, second, third = devices
    assert (first.drain, first.gate, first.source, first.bulk) == ("dp", "xdiv.gp", "0", "0")
    assert second.model == "sg13_lv_nmos" and second.gate == "xdiv.gn"
    assert (third.drain, third.gate, third.source) == ("xdiv.top", "vlo", "dp")
    assert first.quantity("ijd") == "@n.xdiv.xm1.nsg13_lv_nmos[ijd]"
    assert third.quantity("vdss") == "@n.xdiv.xm3.nsg13_lv_pmos[vdss]"


def test_subcircuit_devices_follow_includes(tmp_path):
    print("a cell given by .include, as the signoff netlist gives an extracted one")
    (tmp_path / "pair.spice").write_text(NETLIST)
    top = tmp_path / "cells.spice"
    top.write_text('* cells\n.include "%s"\n' % (tmp_path / "pair.spice"))
    devices = divstress.subcircuit_devices([top], "pair", "xdiv",
                                           {"dp": "dp", "dn": "dn", "bias": "vlo", "vss": "0"})
    assert len(devices) == 3


def test_subcircuit_devices_refuse_missing_cell_or_port(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(MeasureError):
        divstress.subcircuit_devices([path], "absent", "x", {})
    with pytest.raises(MeasureError):
        divstress.subcircuit_devices([path], "pair", "xdiv", {"dp": "dp", "dn": "dn"})


def test_stack_headroom_keeps_current_carrying_devices():
    print("Vds - Vdsat of the stack; the bias diode and the dummy are left out")
    currents = {"tail": 4.0e-3, "input": 4.0e-3, "load": -4.0e-3, "diode": 5e-5, "dummy": 0.0}
    vds = {"tail": 0.30, "input": 0.21, "load": 0.50, "diode": 0.40, "dummy": 0.0}
    vdss = {"tail": 0.10, "input": 0.24, "load": 0.20, "diode": 0.30, "dummy": 0.0}
    headroom = divstress.stack_headroom(currents, vds, vdss, -4.2e-3)
    assert set(headroom) == {"tail", "input", "load"}
    assert headroom["tail"] == pytest.approx(0.20)
    assert headroom["input"] == pytest.approx(-0.03)
    assert min(headroom.values()) == pytest.approx(-0.03)


def test_stack_headroom_reads_pmos_by_magnitude():
    headroom = divstress.stack_headroom({"load": -4e-3}, {"load": -0.5}, {"load": -0.2}, 4e-3)
    assert headroom["load"] == pytest.approx(0.3)


def test_stack_headroom_refuses_missing_point():
    with pytest.raises(MeasureError):
        divstress.stack_headroom({"tail": 4e-3}, {"tail": np.nan}, {"tail": 0.1}, 4e-3)
    with pytest.raises(MeasureError):
        divstress.stack_headroom({"tail": 1e-6}, {"tail": 0.3}, {"tail": 0.1}, 4e-3)
    with pytest.raises(MeasureError):
        divstress.stack_headroom({"tail": 4e-3}, {"tail": 0.3}, {"tail": 0.1}, 0.0)


def test_terminal_stress_of_swinging_drain():
    print("a drain swinging 0.6 +- 0.9 V against a gate at 0.4 +- 0.3 V in antiphase")
    phase = np.linspace(0, 4 * np.pi, 2001)
    gate = 0.4 - 0.3 * np.sin(phase)
    drain = 0.6 + 0.9 * np.sin(phase)
    source = np.zeros_like(phase)
    assert divstress.terminal_stress(gate, drain, source) == pytest.approx(1.4, abs=1e-3)
    print("a source below the gate sets the figure when it is the larger")
    assert divstress.terminal_stress(gate, gate, source - 1.0) == pytest.approx(1.7, abs=1e-3)


def test_terminal_stress_refuses_broken_record():
    wave = np.zeros(10)
    with pytest.raises(MeasureError):
        divstress.terminal_stress(wave, wave[:-1], wave)
    broken = wave.copy()
    broken[3] = np.nan
    with pytest.raises(MeasureError):
        divstress.terminal_stress(wave, broken, wave)


def test_junction_peak_takes_forward_current_of_either_frame():
    print("2 uA forward on the drain junction, reported by PSP as ijs while interchanged")
    time = np.linspace(0, 1e-9, 501)
    pulse = 2e-6 * np.exp(-((time - 0.5e-9) / 20e-12) ** 2)
    leakage = np.full_like(time, -4e-14)
    assert divstress.junction_peak(leakage, pulse) == pytest.approx(2e-6, rel=1e-3)
    assert divstress.junction_peak(pulse, leakage) == pytest.approx(2e-6, rel=1e-3)
    print("reverse leakage alone is no forward current")
    assert divstress.junction_peak(leakage, leakage) == 0.0
    print("a reverse current is not taken for a forward one")
    assert divstress.junction_peak(-pulse, leakage) == 0.0


def test_junction_peak_refuses_broken_record():
    with pytest.raises(MeasureError):
        divstress.junction_peak(np.zeros(4), np.zeros(5))
    with pytest.raises(MeasureError):
        divstress.junction_peak(np.array([np.inf, 0.0]), np.zeros(2))


def test_trap_corrected_undoes_trap_shift():
    print("an ideal 7.5 GHz tank read at 7.4906 GHz with a 2.6 ps step comes back to 7.5 GHz")
    step = 2.6e-12
    shown = np.arctan(np.pi * 7.5e9 * step) / (np.pi * step)
    assert shown == pytest.approx(7.4906e9, abs=0.5e6)
    assert divstress.trap_corrected(shown, step) == pytest.approx(7.5e9, rel=1e-9)


def tank_record(frequency, amplitude, stop=4e-9, step=1e-12):
    time = np.arange(0, stop, step)
    side = 0.5 * amplitude * np.sin(2 * np.pi * frequency * time)
    return time, 0.6 + side, 0.6 - side


def test_tank_frequency_of_known_tank():
    print("a 7.4 GHz tank of 0.8 V peak differential, read with no trap error")
    time, positive, negative = tank_record(7.4e9, 0.8)
    frequency, amplitude = divstress.tank_frequency(time, positive, negative, 1e-9, 1e-15, 0.3)
    assert frequency == pytest.approx(7.4e9, rel=1e-4)
    assert amplitude == pytest.approx(0.8, rel=1e-3)


def test_tank_frequency_refuses_still_tank():
    time, positive, negative = tank_record(7.4e9, 0.1)
    with pytest.raises(MeasureError):
        divstress.tank_frequency(time, positive, negative, 1e-9, 1e-15, 0.3)


CURVE_VOLTS = [0.3, 0.6, 0.9]


def linear_oscillator(band, vctrl):
    """7.5 GHz at band 8 and 0.6 V, -60 MHz a band, 400 MHz/V."""
    return 7.5e9 - 60e6 * (band - 8) + 400e6 * (vctrl - 0.6)


def test_aim_finds_band_and_vctrl():
    print("targets within and beyond band 8 on a linear oscillator")
    curve = [linear_oscillator(8, volts) for volts in CURVE_VOLTS]
    centres = {band: linear_oscillator(band, 0.6) for band in (4, 8, 12)}
    for target in (7.5e9, 7.34e9, 7.66e9, 7.2e9):
        setting = divstress.aim(CURVE_VOLTS, curve, 8, centres, target)
        assert linear_oscillator(setting.band, setting.vctrl) == pytest.approx(target, abs=1e3)
        assert abs(setting.vctrl - 0.6) <= 0.5 * 60e6 / 400e6 + 1e-9
        assert setting.kvco == pytest.approx(400e6, rel=1e-6)
    assert divstress.aim(CURVE_VOLTS, curve, 8, centres, 7.2e9).band == 13


def test_aim_refuses_falling_curve_or_unreachable_target():
    curve = [linear_oscillator(8, volts) for volts in CURVE_VOLTS]
    centres = {band: linear_oscillator(band, 0.6) for band in (4, 8, 12)}
    with pytest.raises(MeasureError):
        divstress.aim(CURVE_VOLTS, curve[::-1], 8, centres, 7.5e9)
    with pytest.raises(MeasureError):
        divstress.aim(CURVE_VOLTS, curve, 8, centres, 9.0e9)
    with pytest.raises(MeasureError):
        divstress.aim(CURVE_VOLTS, curve, 8, {8: centres[8]}, 7.5e9)


def test_corrected_moves_vctrl_toward_target():
    print("8 MHz low at 400 MHz/V moves vctrl up by 20 mV")
    setting = divstress.Setting(8, 0.5, 400e6)
    moved = divstress.corrected(setting, 7.492e9, 7.5e9, 0.3, 0.9)
    assert moved.vctrl == pytest.approx(0.52)
    assert moved.band == 8
    with pytest.raises(MeasureError):
        divstress.corrected(setting, 7.3e9, 7.5e9, 0.3, 0.9)
    with pytest.raises(MeasureError):
        divstress.corrected(divstress.Setting(8, 0.5, -400e6), 7.49e9, 7.5e9, 0.3, 0.9)


def test_predicted_follows_the_correction():
    print("a setting moved by 20 mV at 400 MHz/V is expected 8 MHz above its aim")
    aimed = divstress.Setting(8, 0.50, 400e6)
    used = divstress.Setting(8, 0.52, 400e6)
    assert divstress.predicted(aimed, used, 7.5e9) == pytest.approx(7.508e9)
    assert divstress.predicted(used, aimed, 7.5e9) == pytest.approx(7.492e9)
    with pytest.raises(MeasureError):
        divstress.predicted(aimed, divstress.Setting(9, 0.5, 400e6), 7.5e9)

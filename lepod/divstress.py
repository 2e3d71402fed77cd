# Divider drive and stress readings

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lepod.measure import MeasureError, _samples, differential_crossings, frequency

# A stack device carries at least this share of the buffer's supply current
STACK_SHARE = 0.1


@dataclass(frozen=True)
class Device:
    """One MOS of a subcircuit, its terminals as flattened nets of the instance."""

    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    def quantity(self, name):
        """ngspice's name of an operating quantity of the kit's PSP device inside this MOS."""
        return "@n.%s.n%s[%s]" % (self.name, self.model, name)


def subcircuit_devices(paths, subcircuit, instance, connections):
    """Every MOS of subcircuit in the netlists at paths, as seen from instance.

    connections maps the subcircuit's ports to the nets of the instance; an inner net becomes
    instance.net, as ngspice flattens it.
    """
    body, ports = None, None
    paths = [Path(path) for path in paths]
    for path in paths:
        text = path.read_text(errors="replace").replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".include":
                paths.append(path.parent / words[1].strip("\"'"))
            words = line.lower().split()
            if not words:
                continue
            if words[0] == ".subckt" and len(words) > 1 and words[1] == subcircuit.lower():
                ports = [word for word in words[2:] if "=" not in word]
                body = []
            elif body is not None and words[0] == ".ends":
                break
            elif body is not None:
                body.append(words)
        if body is not None:
            break
    if body is None:
        raise MeasureError("no subcircuit %s in %s" % (subcircuit, " ".join(map(str, paths))))
    missing = [port for port in ports if port not in connections]
    if missing:
        raise MeasureError("ports %s of %s are not connected" % (" ".join(missing), subcircuit))

    # Map each terminal to the instance's nets
    def net(name):
        if name in ports:
            return connections[name]
        return name if name == "0" else "%s.%s" % (instance, name)

    devices = []
    for words in body:
        if not words[0].startswith("x") or len(words) < 6 or "mos" not in words[5]:
            continue
        drain, gate, source, bulk = (net(name) for name in words[1:5])
        devices.append(Device("%s.%s" % (instance, words[0]), words[5], drain, gate, source,
                              bulk))
    if not devices:
        raise MeasureError("subcircuit %s holds no MOS" % subcircuit)
    return devices


def stack_headroom(currents, drain_voltages, saturation_voltages, supply_current,
                   share=STACK_SHARE):
    """Vds - Vdsat of each device that carries at least share of the supply current.

    The three mappings hold each device's drain current, Vds and Vdsat at the operating
    point. Magnitudes are taken, so a PMOS reads as its NMOS mirror.
    """
    if not supply_current != 0 or not np.isfinite(supply_current):
        raise MeasureError("the supply current is %s" % supply_current)
    headroom = {}
    for name, current in currents.items():
        values = (current, drain_voltages[name], saturation_voltages[name])
        if not np.all(np.isfinite(values)):
            raise MeasureError("%s has no operating point" % name)
        if abs(current) >= share * abs(supply_current):
            headroom[name] = abs(drain_voltages[name]) - abs(saturation_voltages[name])
    if not headroom:
        raise MeasureError("no device carries %.0f %% of the supply current" % (100 * share))
    return headroom


def terminal_stress(gate, drain, source):
    """Largest gate-to-drain or gate-to-source voltage over a record, by magnitude."""
    gate, drain, source = (np.asarray(wave, dtype=float) for wave in (gate, drain, source))
    if not gate.shape == drain.shape == source.shape or gate.size == 0:
        raise MeasureError("terminal records differ in length or are empty")
    if not np.all(np.isfinite(np.concatenate([gate, drain, source]))):
        raise MeasureError("a terminal record holds NaN or infinite values")
    return float(max(np.max(np.abs(gate - drain)), np.max(np.abs(gate - source))))


def junction_peak(drain_junction, source_junction):
    """Largest forward current of either junction of an NMOS over a record.

    PSP reports ijd and ijs in its own frame, which swaps them while the drain lies below the
    source, so both are read and the larger forward one (positive) is kept.
    """
    drain_junction, source_junction = (np.asarray(wave, dtype=float)
                                       for wave in (drain_junction, source_junction))
    if drain_junction.shape != source_junction.shape or drain_junction.size == 0:
        raise MeasureError("junction records differ in length or are empty")
    if not np.all(np.isfinite(np.concatenate([drain_junction, source_junction]))):
        raise MeasureError("a junction record holds NaN or infinite values")
    return float(max(0.0, drain_junction.max(), source_junction.max()))


def trap_corrected(frequency_hz, step):
    """Frequency of a tank that trap integration with a fixed step showed at frequency_hz."""
    return float(np.tan(np.pi * frequency_hz * step) / (np.pi * step))


def tank_frequency(time, positive, negative, start, step, least_amplitude):
    """Trap-corrected frequency and peak differential amplitude of a tank from start on.

    Raises when the tank swings less than least_amplitude, so that a still tank is never read.
    """
    time, (positive, negative) = _samples(time, positive, negative)
    window = time >= start
    if np.count_nonzero(window) < 16:
        raise MeasureError("window from %.6g s holds fewer than 16 samples" % start)
    amplitude = float(np.max(np.abs(positive[window] - negative[window])))
    if amplitude < least_amplitude:
        raise MeasureError("the tank swings %.3g V, below %.3g V, so it does not oscillate"
                           % (amplitude, least_amplitude))
    rising = differential_crossings(time[window], positive[window], negative[window])
    if rising.size < 4:
        raise MeasureError("the tank gives %d crossings from %.6g s" % (rising.size, start))
    return trap_corrected(frequency(rising), step), amplitude


@dataclass(frozen=True)
class Setting:
    """Band and control voltage aimed at one oscillator frequency."""

    band: int
    vctrl: float
    kvco: float


def aim(volts, curve, base, centres, target, bands=16):
    """Band and vctrl for target from one band's curve and the other bands' centres.

    curve holds the frequencies of band base at the rising control voltages volts; centres
    maps bands, base among them, to their frequency at the middle voltage. The band step is
    the slope of a straight line through the centres, the band is the one whose centre lies
    nearest target, and vctrl is read from base's curve moved by the bands between.
    """
    volts, curve = np.asarray(volts, dtype=float), np.asarray(curve, dtype=float)
    if volts.size < 2 or volts.shape != curve.shape or np.any(np.diff(volts) <= 0):
        raise MeasureError("the control voltages must rise, one frequency each")
    if np.any(np.diff(curve) <= 0):
        raise MeasureError("the frequency does not rise with vctrl")
    if len(centres) < 2 or base not in centres:
        raise MeasureError("need the base band and another band's centre")
    codes = np.array(sorted(centres), dtype=float)
    step = np.polyfit(codes, [centres[int(code)] for code in codes], 1)[0]
    if step == 0 or not np.isfinite(step):
        raise MeasureError("the bands do not move the frequency")
    band = int(np.clip(round(base + (target - centres[base]) / step), 0, bands - 1))
    moved = target - step * (band - base)
    if not curve[0] <= moved <= curve[-1]:
        raise MeasureError("%.4f GHz lies outside band %d's reach" % (target / 1e9, band))
    vctrl = float(np.interp(moved, curve, volts))
    slopes = np.diff(curve) / np.diff(volts)
    kvco = float(slopes[min(int(np.searchsorted(volts, vctrl)) - 1, slopes.size - 1)]
                 if vctrl > volts[0] else slopes[0])
    return Setting(band, vctrl, kvco)


def corrected(setting, measured, target, lowest, highest):
    """The setting moved along its Kvco so that measured comes to target, within the limits."""
    if not setting.kvco > 0:
        raise MeasureError("Kvco must be positive, got %.4g" % setting.kvco)
    vctrl = setting.vctrl + (target - measured) / setting.kvco
    if not lowest <= vctrl <= highest:
        raise MeasureError("%.4f GHz needs vctrl %.3f V in band %d, beyond %.2f to %.2f V"
                           % (target / 1e9, vctrl, setting.band, lowest, highest))
    return Setting(setting.band, float(vctrl), setting.kvco)


def predicted(aimed, used, target):
    """Frequency that the search expects at the setting used, when aimed was set for target."""
    if used.band != aimed.band:
        raise MeasureError("band %d was aimed but band %d used" % (aimed.band, used.band))
    return target + aimed.kvco * (used.vctrl - aimed.vctrl)


def band_frequencies(centres, bands=16):
    """Frequency of every band at the middle control voltage, from the bands measured there.

    centres maps measured bands to their frequencies, which are kept; the other bands come
    from a parabola fitted through three measured bands or more, or a line through two.
    """
    if len(centres) < 2:
        raise MeasureError("need the frequencies of 2 bands or more, got %d" % len(centres))
    codes = sorted(centres)
    if codes[0] < 0 or codes[-1] >= bands:
        raise MeasureError("bands %s lie outside 0 to %d" % (codes, bands - 1))
    measured = np.array([centres[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise MeasureError("a band's frequency is not a positive number")
    if np.any(np.diff(measured) <= 0):
        raise MeasureError("the measured frequency does not rise with the band")
    fit = np.polyfit(codes, measured, min(2, len(codes) - 1))
    frequencies = np.polyval(fit, np.arange(bands))
    frequencies[codes] = measured
    return frequencies


def chosen_band(frequencies, target):
    """Band that a binary search keeping each bit at or below target ends on.

    That is the highest band whose frequency is at or below target, or band 0 when none is.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("band frequencies must be a finite list")
    below = np.flatnonzero(frequencies <= target)
    return int(below[-1]) if below.size else 0

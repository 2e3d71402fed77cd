# Helper settling before hand-off

from dataclasses import replace
from pathlib import Path

from lepod.plant import Controls, Parameters, Plant

# The helper's slowest case. Its decay rate goes as R·Icp·Kvco, so the ff_cold filter with the
# least R, the pump 5 % below the least current the model bench measured at the three corners
# (503 uA at ff_cold), and in each class of the Kvco count D the lowest Kvco of the class
SLOWEST = {"icp_a": 480e-6, "r_ohm": 2447.0, "c1_f": 54.05e-12, "c2_f": 2.722e-12}
CLASS_KVCO = [400e6, 283e6, 200e6, 150e6, 100e6, 85e6]
LOCK_POINTS = ("vwlo", "vwhi")
STARTS = (0.0, 15.1)
TOLERANCE_HZ = 0.2e6
CLK125_PER_REF = 0.5
KVCO_CYCLES = 800


def slowest_parameters(base, kvco_hz_per_v, lock_v):
    """base with the slowest helper and one band whose 7.5 GHz point sits at lock_v."""
    f_lock = base.n * base.f_ref_hz
    data = dict(vars(base))
    data = {name: value for name, value in data.items() if not name.startswith("_")}
    data.update(SLOWEST)
    data["kvco_hz_per_v"] = [kvco_hz_per_v] * 16
    data["f_vmid_hz"] = [f_lock - kvco_hz_per_v * (lock_v - base.vmid)] * 16
    return Parameters.from_dict(data)


def settle_cycles(params, band=8, limit=4000, tolerance_hz=TOLERANCE_HZ, start_cycles=0.0):
    """clk125 cycles from the helper's start, after the Kvco window at vhi, until its frequency
    stays within tolerance of lock; None when it never does within limit reference cycles."""
    plant = Plant(params, start_cycles=start_cycles)
    held = Controls(band=band, en_bias=1, en_vco=1, en_buf=1, en_div=1, rst=0, hold=0b001)
    for _ in range(KVCO_CYCLES):
        plant.step(held)
    helper = replace(held, hold=0, en_cp=1, en_pfd=1)
    f_lock = params.n * params.f_ref_hz
    last_outside = 0
    for cycle in range(1, limit + 1):
        step = plant.step(helper)
        if abs(step.frequency_hz - f_lock) > tolerance_hz:
            last_outside = cycle
    if limit - last_outside < limit // 4:
        return None
    return int(round(last_outside * CLK125_PER_REF))


def worst_settle(base, kvco_hz_per_v):
    """Longest settling over lock points at the window's edges and two starting phases."""
    worst = 0
    for point in LOCK_POINTS:
        for start in STARTS:
            params = slowest_parameters(base, kvco_hz_per_v, getattr(base, point))
            cycles = settle_cycles(params, start_cycles=start)
            if cycles is None:
                return None
            worst = max(worst, cycles)
    return worst


def main():
    base = Parameters.load(Path(__file__).resolve().parent.parent / "tests" / "cases"
                           / "logic_nominal.json")
    for index, kvco in enumerate(CLASS_KVCO):
        worst = worst_settle(base, kvco)
        print("FLOCK_WAIT_%d class from %.0f MHz/V: settles in %s clk125 cycles"
              % (index, kvco / 1e6, worst), flush=True)


if __name__ == "__main__":
    main()

# Trim search as the logic judges it

import math

from lepod.measure import MeasureError

TRIM_CODES = 8
# clk125 cycles a code's count must hold, and an inner end of the run, as in the logic
TRIM_WINDOW = 32
TRIM_EDGE = 80
# cnt is the divider's output over 120 and nominally spans four clk125 cycles
CYCLES_PER_EDGE = 4
# Start phases of the first cnt edge tried against the clk125 grid
PHASES = 64


def edge_cycles(error, phase, count):
    """clk125 cycles in which the sampler flags each of count cnt edges.

    error is the divider output's frequency error against 3.75 GHz, and phase the first edge's
    place within a cycle, from 0 to 1.
    """
    period = CYCLES_PER_EDGE / (1.0 + error)
    return [math.ceil(phase + index * period) for index in range(count)]


def count_holds(error, window, phase):
    """Whether the count difference holds for window cycles on an output off by error.

    The detector arms at the first edge, adds one a cycle and takes four an edge, and trips
    when an edge leaves it at two or more either way, or a missing edge lets it reach six.
    """
    if not 1.0 + error > 0:
        raise MeasureError("frequency error %g leaves no output" % error)
    edges = edge_cycles(error, phase, 2 * window // CYCLES_PER_EDGE + 4)
    flagged = set(edges)
    difference = 0
    held = 0
    for cycle in range(edges[0] + 1, edges[0] + 2 * window):
        seen = cycle in flagged
        difference += -3 if seen else 1
        if (seen and abs(difference) >= 2) or (not seen and difference >= 6):
            return False
        held += 1
        if held >= window:
            return True
    raise MeasureError("the count ran past its window")


def may_hold(error, window=TRIM_WINDOW, phases=PHASES):
    """Whether some start phase lets an output off by error pass a window; None never does."""
    if error is None:
        return False
    return any(count_holds(error, window, index / phases) for index in range(phases))


def longest_run(dividing):
    """First and last code of the longest run of dividing codes, the first of equal runs."""
    runs, start = [], None
    for code in range(TRIM_CODES + 1):
        if code < TRIM_CODES and dividing[code]:
            start = code if start is None else start
        elif start is not None:
            runs.append((start, code - 1))
            start = None
    if not runs:
        return None
    return max(runs, key=lambda run: (run[1] - run[0], -run[0]))


def kept_from_runs(dividing):
    """Code that the logic keeps from its dividing codes, and whether it sits at a failing edge.

    The logic keeps a middle code when every code divides, the code two inside a failing edge
    when the run reaches a bank end, and the run's middle, rounded down, otherwise.
    """
    run = longest_run(dividing)
    if run is None:
        return None, False
    first, last = run
    if (first, last) == (0, TRIM_CODES - 1):
        return TRIM_CODES // 2, False
    if first == 0:
        return max(last - 1, 0), True
    if last == TRIM_CODES - 1:
        return min(first + 1, TRIM_CODES - 1), True
    return (first + last) // 2, False


def inner_ends(dividing, errors):
    """Dividing codes after each inner end of the run is counted for TRIM_EDGE cycles.

    An end that fails leaves the run, and the new end is counted in turn, top end first.
    """
    dividing = list(dividing)
    held = set()
    while True:
        run = longest_run(dividing)
        if run is None:
            return dividing
        ends = [code for code, bank_end in ((run[1], TRIM_CODES - 1), (run[0], 0))
                if code != bank_end and code not in held]
        if not ends:
            return dividing
        code = ends[0]
        if may_hold(errors[code], TRIM_EDGE):
            held.add(code)
        else:
            dividing[code] = False


def kept_code(errors):
    """Code that the logic keeps from each code's output frequency error, and its verdicts.

    errors holds, for each code, the output's frequency error against 3.75 GHz, or None for
    a silent or unsteady output. A code that passes a count in any start phase is taken as
    passing, so the kept code is the one furthest toward a marginal code that the logic can
    reach.
    """
    if len(errors) != TRIM_CODES:
        raise MeasureError("need %d trim errors, got %d" % (TRIM_CODES, len(errors)))
    dividing = inner_ends([may_hold(error) for error in errors], errors)
    code, _ = kept_from_runs(dividing)
    if code is None:
        raise MeasureError("no trim code divides")
    return code, dividing

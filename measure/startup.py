import numpy as np

from measure.waves import MeasureError, figure, read_table, run_dir

RAMP_END = 1.1e-6
CHECK_AFTER = 2e-6
SETTLED_WINDOW = 1e-6
# The bias lines and the amplifiers' tails mirror their lines directly. The differentiator's boost
# branches (the current in Ra beside the boost device, and in Rq at the fast path's output) are
# set by its gain-boost loop, which must come up by itself.
BRANCHES = ("main", "feedback", "differentiator", "main_tail", "feedback_tail", "boost", "boost_fast")


def error_pct(time, current, check, settled_from):
    settled = float(np.mean(current[time >= settled_from]))
    if abs(settled) <= 0:
        raise MeasureError("a branch carries no current once settled")
    return 100 * abs(float(np.interp(check, time, current)) / settled - 1)


def worst(errors):
    """The largest error of any branch."""
    if not errors:
        raise MeasureError("no branch to judge")
    return max(errors.values())


def main():
    table = read_table(run_dir() / "startup.txt", ("time",) + BRANCHES + ("supply",))
    time = table["time"]
    if time[-1] < RAMP_END + CHECK_AFTER + 2 * SETTLED_WINDOW:
        raise MeasureError("the record ends before the branches settle")
    settled_from = time[-1] - SETTLED_WINDOW
    errors = {b: error_pct(time, table[b], RAMP_END + CHECK_AFTER, settled_from) for b in BRANCHES}
    for branch, error in errors.items():
        figure(f"error_{branch}_pct", error)
    figure("supply_error_pct", error_pct(time, table["supply"], RAMP_END + CHECK_AFTER, settled_from))
    figure("bias_error_pct", worst(errors))


if __name__ == "__main__":
    main()

# ------------------------------------------------------------------------------
# loads.py   column loads and tank voltages for the block benches
# ------------------------------------------------------------------------------

from islqcam.ports import BITS, WORDS

# Column line load of one extracted two-tier row, farads: its wire segment
# and the gates and junctions of its cell. Rising PCCj also charges MIS or
# MAT of the cell, so that is counted on PCCj.
ROW_LOAD = {
    "sl":   3.9e-15,
    "slb":  3.9e-15,
    "pcc":  8.3e-15,
    "pccb": 3.0e-15,
    "dl":   3.0e-15,
    "dlb":  3.0e-15,
    "cl":   4.4e-15,
    "clb":  4.4e-15,
}

# run from the column periphery to the first row (cells/column_wires.sp)
PERIPHERY = 4e-15


def column_load(line, rows=WORDS):
    """Load of one column line over the given number of rows, periphery run included."""
    return rows * ROW_LOAD[line] + PERIPHERY


def pcw_load():
    """PCW carries the 32 data and care lines of a write."""
    return 2 * BITS * column_load("dl")


# Tank voltages over VDDPC, one column a use
#   prerun     start of the whole-macro pre-run, tanks bench at typ
#   row        start of the row bench, near the fast-mode steady state
#   switches   taps of the switches bench, tanks bench at slow_cold on the
#              two-cycle low-energy frame
TANK_FRACTIONS = {
    "prerun":   (0.440, 0.624, 0.820),
    "row":      (0.440, 0.680, 0.820),
    "switches": (0.548, 0.642, 0.814),
}


def femto(farads):
    return f"{farads * 1e15:.0f}f"

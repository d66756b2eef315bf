# ------------------------------------------------------------------------------
# frames.py   binding frame tables of the sequencer
# ------------------------------------------------------------------------------

LEVELS = ("VSS", "T1", "T2", "T3", "VDDPC")
FIELDS = ("pcs", "pcc", "fast", "wr_en", "wl_en", "pre_n", "eval", "sae", "sl_en", "valid")

CYCLE = 1.25e-9

# fast search, one row a cycle: PCS, PCC, PRE_N, EVAL, SAE
FAST_STEPS = (
    ("T2",    "VSS",   0, 0, 0),
    ("VDDPC", "T2",    1, 0, 0),
    ("VDDPC", "VDDPC", 1, 1, 0),
    ("VDDPC", "VDDPC", 1, 1, 1),
    ("VDDPC", "T2",    1, 0, 1),
    ("T2",    "VSS",   1, 0, 0),
    ("VSS",   "VSS",   0, 0, 0),
    ("VSS",   "VSS",   0, 0, 0),
)

# low-energy search, levels held from the cycle named
LOW_STEPS = (
    (0,  "VSS",   "VSS",   0, 0, 0),
    (1,  "T1",    "VSS",   0, 0, 0),
    (4,  "T2",    "T1",    1, 0, 0),
    (7,  "T3",    "T2",    1, 0, 0),
    (10, "VDDPC", "T3",    1, 0, 0),
    (13, "VDDPC", "VDDPC", 1, 1, 0),
    (14, "VDDPC", "VDDPC", 1, 1, 1),
    (15, "VDDPC", "T3",    1, 0, 1),
    (16, "VDDPC", "T3",    1, 0, 0),
    (18, "T3",    "T2",    1, 0, 0),
    (21, "T2",    "T1",    1, 0, 0),
    (24, "T1",    "VSS",   1, 0, 0),
    (27, "VSS",   "VSS",   0, 0, 0),
)
LOW_CYCLES = 32

# write, PCS only
WRITE_PCS = ("VSS", "T2", "VDDPC", "VDDPC", "VDDPC", "VDDPC", "T2", "VSS", "VSS")


def fast_row(cycle):
    pcs, pcc, pre_n, evaluate, sae = FAST_STEPS[cycle]
    return {"pcs": pcs, "pcc": pcc, "fast": 1, "wr_en": 0, "wl_en": 0, "pre_n": pre_n,
            "eval": evaluate, "sae": sae, "sl_en": int(cycle <= 6), "valid": int(cycle == 4)}


def low_row(cycle):
    start, pcs, pcc, pre_n, evaluate, sae = [step for step in LOW_STEPS if step[0] <= cycle][-1]
    return {"pcs": pcs, "pcc": pcc, "fast": 0, "wr_en": 0, "wl_en": 0, "pre_n": pre_n,
            "eval": evaluate, "sae": sae, "sl_en": int(cycle <= 30), "valid": int(cycle == 15)}


def write_row(cycle):
    return {"pcs": WRITE_PCS[cycle], "pcc": "VSS", "fast": 1, "wr_en": int(cycle <= 7),
            "wl_en": int(cycle in (3, 4)), "pre_n": 0, "eval": 0, "sae": 0,
            "sl_en": int(cycle <= 7), "valid": 0}


def turn_row():
    """The idle cycle with FAST set that puts a fast search after a low-energy one."""
    return {"pcs": "VSS", "pcc": "VSS", "fast": 1, "wr_en": 0, "wl_en": 0, "pre_n": 0,
            "eval": 0, "sae": 0, "sl_en": 1, "valid": 0}


TABLES = {"fast": (fast_row, len(FAST_STEPS)), "low": (low_row, LOW_CYCLES),
          "write": (write_row, len(WRITE_PCS))}


def frame(kind):
    row, cycles = TABLES[kind]
    return [row(cycle) for cycle in range(cycles)]


def rows(operations):
    """Rows of a sequence of operations, one a cycle, with the turn the sequencer inserts."""
    result = []
    fast_held = True
    for kind in operations:
        if kind == "fast" and not fast_held:
            result.append(turn_row())
        result.extend(frame(kind))
        fast_held = result[-1]["fast"] == 1
    return result

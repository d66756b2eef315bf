# ------------------------------------------------------------------------------
# frames.py   binding frame tables of the sequencer
# ------------------------------------------------------------------------------

LEVELS = ("VSS", "T1", "T2", "T3", "VDDPC")
FIELDS = ("pcs", "pcc", "fast", "wr_en", "wl_en", "pre_n", "eval", "sae", "clr", "sl_en",
          "valid")

CYCLE = 1.25e-9
FAST150_CYCLE = 0.78125e-9

# fast search, one row a cycle
#            PCS      PCC      PRE_N EVAL SAE CLR
FAST_STEPS = (
    ("T2",    "VSS",   0,    0,   0,  1),
    ("VDDPC", "T2",    1,    0,   0,  0),
    ("VDDPC", "VDDPC", 1,    1,   0,  0),
    ("VDDPC", "VDDPC", 1,    1,   1,  0),
    ("VDDPC", "T2",    1,    0,   1,  0),
    ("T2",    "VSS",   1,    0,   0,  0),
    ("VSS",   "VSS",   0,    0,   0,  1),
    ("VSS",   "VSS",   0,    0,   0,  1),
)

# low-energy search, levels held from the cycle named
#          cycle  PCS      PCC      PRE_N EVAL SAE
LOW_STEPS = (
    (0,  "VSS",   "VSS",   0,    0,   0),
    (1,  "T1",    "VSS",   0,    0,   0),
    (3,  "T2",    "VSS",   1,    0,   0),
    (4,  "T2",    "VSS",   1,    1,   0),
    (5,  "T3",    "T1",    1,    0,   0),
    (7,  "VDDPC", "T2",    1,    0,   0),
    (9,  "VDDPC", "T3",    1,    0,   0),
    (11, "VDDPC", "VDDPC", 1,    0,   0),
    (12, "VDDPC", "VDDPC", 1,    0,   1),
    (13, "VDDPC", "T3",    1,    0,   0),
    (15, "T3",    "T2",    1,    0,   0),
    (17, "T2",    "T1",    1,    0,   0),
    (19, "T1",    "VSS",   1,    0,   0),
    (21, "VSS",   "VSS",   1,    0,   0),
    (23, "VSS",   "VSS",   0,    0,   0),
)
LOW_CYCLES = 32
LOW_BUSY = 24

# write, PCS only
WRITE_PCS = ("VSS", "T2", "VDDPC", "VDDPC", "VDDPC", "VDDPC", "T2", "VSS", "VSS")
WRITE_WORDLINE = (3, 4)


def fast_row(cycle):
    pcs, pcc, pre_n, evaluate, sae, clear = FAST_STEPS[cycle]
    return {"pcs": pcs, "pcc": pcc, "fast": 1, "wr_en": 0, "wl_en": 0, "pre_n": pre_n,
            "eval": evaluate, "sae": sae, "clr": clear, "sl_en": int(cycle <= 6),
            "valid": int(cycle == 4)}


def low_row(cycle):
    start, pcs, pcc, pre_n, evaluate, sae = [step for step in LOW_STEPS if step[0] <= cycle][-1]
    return {"pcs": pcs, "pcc": pcc, "fast": 0, "wr_en": 0, "wl_en": 0, "pre_n": pre_n,
            "eval": evaluate, "sae": sae, "clr": 0, "sl_en": int(cycle < LOW_BUSY),
            "valid": int(cycle == 13)}


def write_row(cycle):
    return {"pcs": WRITE_PCS[cycle], "pcc": "VSS", "fast": 1, "wr_en": int(cycle <= 7),
            "wl_en": int(cycle in WRITE_WORDLINE), "pre_n": 0, "eval": 0, "sae": 0, "clr": 1,
            "sl_en": int(cycle <= 7), "valid": 0}


def turn_row():
    """The idle cycle with FAST set that puts a fast search after a low-energy one."""
    return {"pcs": "VSS", "pcc": "VSS", "fast": 1, "wr_en": 0, "wl_en": 0, "pre_n": 0,
            "eval": 0, "sae": 0, "clr": 1, "sl_en": 1, "valid": 0}


TABLES = {"fast": (fast_row, len(FAST_STEPS)), "low": (low_row, LOW_CYCLES),
          "write": (write_row, len(WRITE_PCS))}

# frame lengths in clock cycles; a fast search right after a low-energy one
# takes one turn cycle more
FRAME_CYCLES = {kind: cycles for kind, (_, cycles) in TABLES.items()}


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


# ------------------------------------------------------------------------------
# Figures derived from the tables
# ------------------------------------------------------------------------------

def sae_cycle(kind):
    """Cycle of a search frame at whose edge SAE rises."""
    return next(cycle for cycle, row in enumerate(frame(kind)) if row["sae"])


def pcc_rise_cycle(kind):
    """Cycle of a search frame at whose edge PCC leaves VSS."""
    return next(cycle for cycle, row in enumerate(frame(kind)) if row["pcc"] != "VSS")


def phases(kind):
    """Cycle windows of a search frame: PCC rising, at VDDPC, and falling with the rest."""
    held = [cycle for cycle, row in enumerate(frame(kind)) if row["pcc"] == "VDDPC"]
    first, last = held[0], held[-1] + 1
    return {"rise": (0, first), "evaluate": (first, last), "fall": (last, FRAME_CYCLES[kind])}

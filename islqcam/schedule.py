# ------------------------------------------------------------------------------
# schedule.py   operation schedules of the whole-macro benches
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from islqcam.pattern import WORDS

CYCLE = 1.25e-9
FAST150_CYCLE = 0.78125e-9
EDGE = 50e-12

# Frame lengths of rtl/seq.sv in clock cycles. A fast search right after a
# low-energy one takes one more cycle, which no schedule here needs.
FRAME = {"write": 9, "fast": 8, "low": 32}

# Reset is released before this edge, and the first operation starts here
FIRST_EDGE = 4

# Cycles of each frame in which SAE rises, counted from cycle 0
SAE_CYCLE = {"fast": 3, "low": 14}


@dataclass(frozen=True)
class Operation:
    kind: str              # write, fast or low
    edge: int              # clock edge that starts cycle 0
    index: int             # word for a write, key for a search
    measured: bool = True  # warm-up searches are not measured

    @property
    def cycles(self):
        return FRAME[self.kind]


def _sequence(items, first_edge=FIRST_EDGE):
    operations = []
    edge = first_edge
    for kind, index, measured in items:
        operations.append(Operation(kind, edge, index, measured))
        edge += FRAME[kind]
    return operations


def bench_schedule(bench, keys):
    """Operations of a bench, in order, for a pattern with the given number of keys."""
    writes = [("write", word, True) for word in range(WORDS)]
    fast = [("fast", key, True) for key in range(keys)]
    warm = [("low", key, False) for key in range(2)]
    low = [("low", key, True) for key in range(keys)]
    items = {
        "macro": writes + fast + warm + low,
        "fast": writes + fast,
        "lowe": warm + low,
        "fast150": [("fast", key, False) for key in range(2)] + fast,
        "leakage": [],
    }
    if bench not in items:
        raise ValueError(f"no schedule for bench '{bench}'")
    return _sequence(items[bench])


def prerun_schedule(kind, frames):
    """Back-to-back searches of one mode that charge the tanks before a bench."""
    return _sequence([(kind, 0, False)] * frames)


def cycle_time(bench):
    return FAST150_CYCLE if bench == "fast150" else CYCLE


def edge_time(edge, period):
    """Rising clock edge number edge; the bench clock rises half a period late."""
    return (edge + 0.5) * period


def stop_edge(operations):
    if not operations:
        return FIRST_EDGE + 8
    last = operations[-1]
    return last.edge + last.cycles + 2

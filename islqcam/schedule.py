# ------------------------------------------------------------------------------
# schedule.py   operation schedules of the whole-macro benches
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from islqcam import frames
from islqcam.pattern import WORDS

CYCLE = frames.CYCLE
FAST150_CYCLE = frames.FAST150_CYCLE
EDGE = 50e-12

# A fast search right after a low-energy one takes one more cycle, which no
# schedule here needs.
FRAME = frames.FRAME_CYCLES

# Reset is released before this edge, and the first operation starts here
FIRST_EDGE = 4

SAE_CYCLE = {kind: frames.sae_cycle(kind) for kind in ("fast", "low")}


@dataclass(frozen=True)
class Operation:
    kind: str              # write, fast or low
    edge: int              # clock edge that starts cycle 0
    index: int             # word for a write, key for a search
    measured: bool = True  # energy counted, not in warm-up searches
    checked: bool = True   # match outputs and sense margin counted

    @property
    def cycles(self):
        return FRAME[self.kind]


def _sequence(items, first_edge=FIRST_EDGE):
    operations = []
    edge = first_edge
    for kind, index, measured, *checked in items:
        operations.append(Operation(kind, edge, index, measured, *(checked or [measured])))
        edge += FRAME[kind]
    return operations


def bench_schedule(bench, pattern):
    """Operations of a bench, in order, for a search pattern."""
    keys = len(pattern.keys)
    writes = [("write", word, True) for word in range(WORDS)]
    fast = [("fast", key, True) for key in range(keys)]
    low = [("low", key, True) for key in range(keys)]

    # The first low-energy search starts with VGW at the level that an idle
    # row leaks it to, so it is checked but, being no steady-state search,
    # not counted in the energy. The second is a plain warm-up.
    idle = [("low", pattern.sensing_key(), False, True), ("low", 1, False)]
    items = {
        "fast": writes + fast,
        "lowe": idle + low,
        "fast150": [("fast", key, False) for key in range(2)] + fast,
        "leakage": [],
    }
    if bench not in items:
        raise ValueError(f"no schedule for bench '{bench}'")
    return _sequence(items[bench])


def registers_schedule(kind):
    """Frames of one search mode for the sequencer's netlist alone.

    The sequencer sees no key, word or data, so every search of one mode
    clocks its registers alike, and two measured searches after a warm-up
    stand for the macro bench's eight.
    """
    warm = {"fast": [("write", 0, False), ("fast", 0, False)], "low": [("low", 0, False)]}
    if kind not in warm:
        raise ValueError(f"no registers schedule for '{kind}'")
    return _sequence(warm[kind] + [(kind, key, True) for key in range(2)])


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

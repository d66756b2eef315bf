# ------------------------------------------------------------------------------
# stimulus.py   pin sources of the whole-macro benches
# ------------------------------------------------------------------------------

from islqcam.pattern import BITS, bit
from islqcam.schedule import EDGE, FIRST_EDGE, stop_edge

SOURCE_OHMS = 500

# The clock is a tanh-squared sine with 73 ps edges (10 to 90%) rather than a
# pulse. A pulse puts four breakpoints in every cycle, and each restarts the
# time step of the whole core. On the whole core this cut the transient time
# by 43% at typical.
CLOCK_SHARPNESS = 6


class Waveform:
    """A logic level that changes only at the times given, with EDGE-long ramps."""

    def __init__(self, level=0):
        self.points = [(0.0, level)]

    def set(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time < last_time + EDGE:
            raise ValueError(f"change at {time} overlaps the one at {last_time}")
        self.points += [(time, last_level), (time + EDGE, level)]

    def pwl(self, vdd="{vdd}"):
        return " ".join(f"{t * 1e9:.4f}n {'0' if level == 0 else vdd}" for t, level in self.points)


def waveforms(operations, pattern, period):
    """Pin waveforms and stop time of a list of operations.

    Inputs change on the falling clock edge before the rising edge that
    samples them and hold for one cycle. A masked key bit leaves KEY at its
    last level, so a masked search right after a full mismatch keeps the
    mismatch on the search lines.
    """
    pins = {}

    def pin(name, level=0):
        return pins.setdefault(name, Waveform(level))

    for name in ["RSTN", "MODE", "SRCH", "WE"] + [f"WADDR{i}" for i in range(4)]:
        pin(name)
    for index in range(BITS):
        for name in ("KEY", "KMASK", "WDATA", "WCARE"):
            pin(f"{name}{index}")

    pin("RSTN").set((FIRST_EDGE - 2) * period, 1)

    for operation in operations:
        setup = operation.edge * period
        request = "WE" if operation.kind == "write" else "SRCH"
        pin("MODE").set(setup, int(operation.kind == "low"))
        pin(request).set(setup, 1)
        pin(request).set(setup + period, 0)
        if operation.kind == "write":
            word = pattern.words[operation.index]
            for index in range(4):
                pin(f"WADDR{index}").set(setup, (operation.index >> index) & 1)
            for index in range(BITS):
                value = bit(word, index)
                pin(f"WDATA{index}").set(setup, int(value == "1"))
                pin(f"WCARE{index}").set(setup, int(value != "X"))
        else:
            key = pattern.keys[operation.index]
            for index in range(BITS):
                value = bit(key, index)
                if value != "X":
                    pin(f"KEY{index}").set(setup, int(value == "1"))
                pin(f"KMASK{index}").set(setup, int(value == "X"))
    return pins, stop_edge(operations) * period


def clock_ticks(period, stop):
    """A breakpoint at every rising CLK edge, on a source of its own."""
    edges = [(k + 0.5) * period for k in range(int(stop / period) + 1)]
    points = " ".join(f"{time * 1e9:.4f}n {k % 2}" for k, time in enumerate(edges))
    return ["",
            "* The sequencer's input bridge sees CLK only at the solver's time points,",
            "* which lie up to 0.25 ns apart between edges, so it took some edges late.",
            "* A corner of this source at every rising edge makes the solver step",
            "* finely just after it.",
            f"VTICK tick 0 pwl({points})",
            "RTICK tick 0 1k"]


def source_lines(operations, pattern, period, clock=True, pulse_clock=False):
    """Clock and pin sources, each behind SOURCE_OHMS, and the stop time."""
    pins, stop = waveforms(operations, pattern, period)
    lines = ["* clock, rising at half a period, held low for the first quarter"]
    if clock and pulse_clock:
        # The smooth clock stalls the registers' deck with a time step too
        # small, so that deck takes a pulse with the pins' own edges.
        delay, high = period / 2 - EDGE / 2, period / 2 - EDGE
        lines.append(f"VCLK clk_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.3e} {EDGE:.3e} "
                     f"{high:.6e} {period:.6e})")
    elif clock:
        lines.append(f"BCLK clk_src 0 v={{time < {period / 4:.6e} ? 0 : vdd/2*(1+tanh("
                     f"{CLOCK_SHARPNESS}*sin(6.283185307*time/{period:.6e}-3.141592654)))}}")
    else:
        lines.append("VCLK clk_src 0 0")
    lines.append(f"RCLK clk_src clk {SOURCE_OHMS}")
    if clock:
        lines += clock_ticks(period, stop)
    lines += ["", "* pins"]
    for name, wave in pins.items():
        net = name.lower()
        lines.append(f"V{name} {net}_src 0 pwl({wave.pwl()})")
        lines.append(f"R{name} {net}_src {net} {SOURCE_OHMS}")
    return lines, stop

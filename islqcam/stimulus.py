# ------------------------------------------------------------------------------
# stimulus.py   writes the PWL input sources of the macro benches
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

from islqcam.pattern import BITS, bit, read_pattern
from islqcam.schedule import EDGE, FIRST_EDGE, bench_schedule, cycle_time, stop_edge

SOURCE_OHMS = 500
BENCHES = ("macro", "fast", "lowe", "fast150", "leakage")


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


def waveforms(bench, pattern):
    operations = bench_schedule(bench, len(pattern.keys))
    period = cycle_time(bench)
    pins = {}

    def pin(name, level=0):
        return pins.setdefault(name, Waveform(level))

    for name in ["RSTN", "MODE", "SRCH", "WE"] + [f"WADDR{i}" for i in range(4)]:
        pin(name)
    for index in range(BITS):
        for name in ("KEY", "KMASK", "WDATA", "WCARE"):
            pin(f"{name}{index}")

    pin("RSTN").set((FIRST_EDGE - 2.5) * period, 1)

    for operation in operations:
        setup = (operation.edge - 0.5) * period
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
                pin(f"KEY{index}").set(setup, int(value == "1"))
                pin(f"KMASK{index}").set(setup, int(value == "X"))
    return pins, stop_edge(operations) * period


def deck_lines(bench, pattern):
    pins, stop = waveforms(bench, pattern)
    period = cycle_time(bench)
    lines = [
        f"* Written by islqcam/stimulus.py from tests/cases/search_pattern.txt for bench {bench}.",
        "* Regenerate with 'make stimulus'; do not edit.",
        f".param stop_time={stop * 1e9:.4f}n cycle_time={period * 1e9:.5f}n",
        "",
        "* clock",
        f"VCLK clk_src 0 pulse(0 {{vdd}} {period * 1e9 / 2:.5f}n {EDGE * 1e9:.3f}n {EDGE * 1e9:.3f}n "
        f"{(period / 2 - EDGE) * 1e9:.5f}n {period * 1e9:.5f}n)",
        f"RCLK clk_src clk {SOURCE_OHMS}",
    ]
    if bench == "leakage":
        lines[-2] = "VCLK clk_src 0 0"
    lines += ["", "* pins"]
    for name, wave in pins.items():
        net = name.lower()
        lines.append(f"V{name} {net}_src 0 pwl({wave.pwl()})")
        lines.append(f"R{name} {net}_src {net} {SOURCE_OHMS}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pattern", default="tests/cases/search_pattern.txt")
    parser.add_argument("--out", default="benches/stimulus")
    args = parser.parse_args()
    pattern = read_pattern(args.pattern)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        (out / f"{bench}.sp").write_text("\n".join(deck_lines(bench, pattern)) + "\n")


if __name__ == "__main__":
    main()

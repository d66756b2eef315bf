# ------------------------------------------------------------------------------
# pattern.py   stored words, search keys and expected matches
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

WORDS = 16
BITS = 16


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Pattern:
    words: tuple
    keys: tuple

    def mismatches(self, word, key):
        """Care bits of a stored word that differ from an unmasked key bit."""
        stored = self.words[word]
        search = self.keys[key]
        return sum(1 for s, k in zip(stored, search) if "X" not in (s, k) and s != k)

    def expected(self, key):
        return [int(self.mismatches(word, key) == 0) for word in range(WORDS)]

    def sensing_key(self):
        """First key that gives both a full match and a single-bit mismatch."""
        for key in range(len(self.keys)):
            kinds = {self.kind(word, key) for word in range(WORDS)}
            if {"match", "single"} <= kinds:
                return key
        raise PatternError("no key gives both a full match and a single-bit mismatch")

    def kind(self, word, key):
        count = self.mismatches(word, key)
        return {0: "match", 1: "single"}.get(count, "multiple")


def _ternary(text, line_number):
    if len(text) != BITS or set(text) - set("01X"):
        raise PatternError(f"line {line_number}: '{text}' is not {BITS} of 0, 1 and X")
    return text


def read_pattern(path):
    words, keys = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("word", "key"):
            raise PatternError(f"line {number}: expected 'word BITS' or 'key BITS'")
        (words if fields[0] == "word" else keys).append(_ternary(fields[1], number))
    if len(words) != WORDS:
        raise PatternError(f"{path}: {len(words)} words, expected {WORDS}")
    if not keys:
        raise PatternError(f"{path}: no keys")
    return Pattern(tuple(words), tuple(keys))


def bit(text, index):
    """Bit index (0 = least significant) of a ternary string written MSB first."""
    return text[BITS - 1 - index]

#!/usr/bin/env python3
import math
import os
import pathlib
import sys

# a first step more than this off the second is already compressing, and no reference
FLAT_DB = 0.1


class TableError(Exception):
    pass


def read_steps(path):
    """(level_dbm, gain_db) pairs from lines 'level gain'; '*' starts a comment line."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    steps = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if len(words) != 2:
            raise TableError(f"line {number} is not 'level gain': {line!r}")
        try:
            level, gain = float(words[0]), float(words[1])
        except ValueError as error:
            raise TableError(f"line {number} has no numbers: {line!r}") from error
        if not (math.isfinite(level) and math.isfinite(gain)):
            raise TableError(f"line {number} is not finite: {line!r}")
        steps.append((level, gain))
    if len(steps) < 3:
        raise TableError(f"{len(steps)} steps in {path}, at least 3 needed")
    if any(later[0] <= earlier[0] for earlier, later in zip(steps, steps[1:])):
        raise TableError("the levels do not rise step by step")
    return steps


def input_p1db(steps):
    """Input level where the gain first falls 1 dB below the first step's, interpolated in dB."""
    reference = steps[0][1]
    if abs(steps[1][1] - reference) > FLAT_DB:
        raise TableError(f"the gain moves {steps[1][1] - reference:+.3f} dB over the first step, "
                         "so the table does not start small-signal")
    target = reference - 1.0
    for (low_level, low_gain), (high_level, high_gain) in zip(steps, steps[1:]):
        if high_gain <= target:
            return low_level + (target - low_gain) * (high_level - low_level) / (high_gain - low_gain)
    raise TableError(f"the gain never falls 1 dB below {reference:.3f} dB, "
                     f"the least is {min(gain for _, gain in steps):.3f} dB")


def main(arguments):
    if arguments:
        path = pathlib.Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "tone_steps.txt"
    else:
        print("Error: give the steps' table, or run under signoff", file=sys.stderr)
        return 1
    try:
        steps = read_steps(path)
        level = input_p1db(steps)
    except TableError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"gain_small_db = {steps[0][1]:.4f}")
    print(f"input_p1db_dbm = {level:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import sys

LINE = re.compile(r"^blocker (\S+) blocker_dbm=(\S+): (.*)$")
PAIR = re.compile(r"([a-z]\w*)=(\S+?)(?:,|$)")
COLUMNS = [("probe_gain_db", "Probe gain (dB)", "{:.2f}"),
           ("rfin_mean_v", "RFIN mean (V)", "{:.3f}"),
           ("rfin_held_v", "RFIN before (V)", "{:.3f}"),
           ("supply_mean_ma", "Supply mean (mA)", "{:.2f}"),
           ("supply_shift_pct", "Supply shift before (%)", "{:.2f}"),
           ("model_probe_gain_db", "Model's probe gain (dB)", "{:.2f}"),
           ("probe_gain_error_db", "Model's error (dB)", "{:.2f}")]


def read_runs(path):
    """{(corner, level): (figures, failure)} from signoff sim's printed lines."""
    runs = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, level, text = match.groups()
        figures = {}
        for name, value in PAIR.findall(text):
            try:
                number = float(value)
            except ValueError:
                continue
            if math.isfinite(number):
                figures[name] = number
        if "probe_gain_db" in figures:
            failure = None
        elif figures:
            failure = "printed no probe gain"
        else:
            failure = text.strip()
        runs[(corner, float(level))] = (figures, failure)
    return runs


def record(runs, corners, levels):
    head = ["Corner", "Blocker (dBm)"] + [title for _, title, _ in COLUMNS] + ["Result"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner in corners:
        for level in levels:
            figures, failure = runs.get((corner, level), ({}, "no line printed"))
            cells = [fmt.format(figures[name]) if name in figures else "" for name, _, fmt in COLUMNS]
            result = "finished" if failure is None else failure.replace("|", "/")
            lines.append("| " + " | ".join([corner, f"{level:g}"] + cells + [result]) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", help="what signoff sim printed")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--levels", required=True)
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    levels = [float(level) for level in arguments.levels.split(",")]
    try:
        runs = read_runs(arguments.output)
    except OSError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    if not runs:
        print(f"Error: no blocker run in {arguments.output}", file=sys.stderr)
        return 1
    print("# Blocker record\n")
    print("A -40 dBm probe at 2.65 GHz under a blocker at 2.5 GHz on the extracted lna, with the "
          "model's gain from the bench's post script beside it, "
          f"from `signoff sim` of the blocker bench ({arguments.output}).\n")
    print(record(runs, corners, levels))
    finished = sum(failure is None for failure in (run[1] for run in runs.values()))
    print(f"\n{finished} of {len(corners) * len(levels)} runs finished.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

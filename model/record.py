#!/usr/bin/env python3
import csv
import math
import sys
from pathlib import Path

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COLUMNS = ("level_dbm", "rfin_peak_v", "rfin_trough_v", "s21_db", "nf_db")


def read_corner(root, corner):
    path = Path(root) / "spec" / "model_interferer" / corner / "interferer.csv"
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for line in reader:
            row = {name: float(line[name]) for name in COLUMNS}
            if not all(math.isfinite(value) for value in row.values()):
                raise ValueError(f"{path}: a figure is not finite")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no levels")
    return rows


def record(root, corners=CORNERS):
    runs, lines = {}, ["| Corner | Run | S21 at 0 dBm | S21 at 30 dBm | NF at 0 dBm | NF at 30 dBm | RFIN highest and lowest at 30 dBm |",
                       "|---|---|---|---|---|---|---|"]
    for corner in corners:
        try:
            rows = read_corner(root, corner)
            by_level = {row["level_dbm"]: row for row in rows}
            if 0.0 not in by_level or 30.0 not in by_level:
                raise ValueError("no row at 0 or 30 dBm")
            first, at_30 = by_level[0.0], by_level[30.0]
        except (OSError, ValueError, KeyError) as problem:
            lines.append(f"| {corner} | failed: {problem} | | | | | |")
            continue
        runs[corner] = rows
        lines.append(f"| {corner} | done | {first['s21_db']:.2f} dB | {at_30['s21_db']:.2f} dB | "
                     f"{first['nf_db']:.2f} dB | {at_30['nf_db']:.2f} dB | "
                     f"{at_30['rfin_peak_v']:.2f} V, {at_30['rfin_trough_v']:.2f} V |")
    if runs:
        corner, row = min(((corner, row) for corner, rows in runs.items() for row in rows),
                          key=lambda item: item[1]["s21_db"])
        lines += ["", f"least S21 {row['s21_db']:.2f} dB at {corner}, {row['level_dbm']:.0f} dBm"]
        lines += ["", "| Level | " + " | ".join(f"{corner} S21, NF, RFIN's peaks" for corner in runs) + " |",
                  "|---|" + "---|" * len(runs)]
        levels = sorted({row["level_dbm"] for rows in runs.values() for row in rows})
        for level in levels:
            cells = []
            for rows in runs.values():
                row = next((row for row in rows if row["level_dbm"] == level), None)
                cells.append("" if row is None else
                             f"{row['s21_db']:.2f} dB, {row['nf_db']:.2f} dB, "
                             f"{row['rfin_peak_v']:.2f} V, {row['rfin_trough_v']:.2f} V")
            lines.append(f"| {level:.0f} dBm | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def failed(text):
    return "| failed" in text


if __name__ == "__main__":
    text = record(sys.argv[1])
    print(text, end="")
    sys.exit(1 if failed(text) else 0)

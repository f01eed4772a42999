#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
METHOD = ROOT / "benches" / "methods" / "compression.py"

# table: {figure: (low, high)}, or None where the method must fail
CASE_TABLE = {
    "compression_known.txt": {"input_p1db_dbm": (-19.51, -19.49), "gain_small_db": (17.99, 18.01)},
    "compression_expansion.txt": {"input_p1db_dbm": (-19.41, -19.39)},
    "compression_never.txt": None,
    "compression_nan.txt": None,
    "compression_garbled.txt": None,
    "compression_not_small.txt": None,
    "compression_falling_levels.txt": None,
    "compression_missing.txt": None,
}


def judge(table, windows):
    result = subprocess.run([sys.executable, str(METHOD), str(CASES / table)],
                            capture_output=True, text=True, timeout=60)
    if windows is None:
        if result.returncode != 0 and "input_p1db_dbm" not in result.stdout:
            return True, "failed as it must: " + result.stderr.strip()
        return False, "gave a figure, but it must fail"
    if result.returncode != 0:
        return False, "failed: " + result.stderr.strip()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    notes = []
    passed = True
    for figure, (low, high) in windows.items():
        if figure not in figures:
            return False, f"{figure} was not printed"
        value = float(figures[figure])
        passed = passed and low <= value <= high
        notes.append(f"{figure} = {value:.4g} (window {low:.4g} to {high:.4g})")
    return passed, ", ".join(notes)


def main():
    failed = 0
    for table, windows in CASE_TABLE.items():
        passed, note = judge(table, windows)
        failed += not passed
        print(f"{'pass' if passed else 'FAIL'}  {table}: {note}")
    print(f"{len(CASE_TABLE) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORD = ROOT / "sweeps" / "blocker_record.py"


def run(output, corners="tt,slow_hot", levels="0,30"):
    return subprocess.run([sys.executable, str(RECORD), str(output), "--corners", corners, "--levels", levels],
                          capture_output=True, text=True, timeout=60)


def rows(text):
    return {tuple(cell.strip() for cell in line.strip("|").split("|")[:2]): line
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Corner")}


def main():
    checks = []
    result = run(CASES / "blocker_sweep.txt")
    table = rows(result.stdout)
    checks.append(("sweep runs", result.returncode == 0, result.stderr.strip()))
    checks.append(("finished run keeps its gain", "| 0.81 |" in table.get(("tt", "0"), "")
                   and "finished" in table.get(("tt", "0"), ""), table.get(("tt", "0"))))
    checks.append(("stopped run keeps its error", "Timestep too small" in table.get(("tt", "30"), ""),
                   table.get(("tt", "30"))))
    checks.append(("nan gain is a failure", "printed no probe gain" in table.get(("slow_hot", "0"), ""),
                   table.get(("slow_hot", "0"))))
    checks.append(("run never printed", "no line printed" in table.get(("slow_hot", "30"), ""),
                   table.get(("slow_hot", "30"))))
    checks.append(("count of finished runs", "1 of 4 runs finished" in result.stdout, result.stdout[-80:]))
    empty = run(CASES / "blocker_sweep_empty.txt")
    checks.append(("no run printed fails", empty.returncode != 0, empty.stdout[-80:]))
    missing = run(CASES / "blocker_sweep_missing.txt")
    checks.append(("missing output fails", missing.returncode != 0, missing.stdout[-80:]))
    failed = 0
    for name, passed, note in checks:
        failed += not passed
        print(f"{'pass' if passed else 'FAIL'}  {name}" + ("" if passed else f": {note}"))
    print(f"{len(checks) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

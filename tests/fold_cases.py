#!/usr/bin/env python3
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "cases" / "fold"
FOLD = ROOT / "layout" / "fold_fingers.py"


def run(name):
    RUNS.mkdir(parents=True, exist_ok=True)
    target = RUNS / f"{name}.spice"
    target.unlink(missing_ok=True)
    result = subprocess.run([sys.executable, str(FOLD), str(CASES / f"{name}.spice"), str(target)],
                            capture_output=True, text=True)
    return result.returncode, target.read_text() if target.exists() else ""


def parameters(line):
    return {key: float(text) for key, text in (word.split("=") for word in line.split() if "=" in word)
            if key != "l"}


def near(value, expected):
    return abs(value - expected) <= 1e-3 * abs(expected)


def fold_fingers():
    code, text = run("fold_fingers")
    if code != 0:
        return False, f"exit {code}"
    lines = [line for line in text.splitlines() if line.startswith("X")]
    if len(lines) != 2:
        return False, f"{len(lines)} transistors after folding, not 2"
    m1 = lines[0].split()
    if m1[:6] != ["X0", "inner", "g", "s", "vss", "sg13_lv_nmos"]:
        return False, f"terminals {m1[:6]}"
    got = parameters(lines[0])
    expected = {"w": 8e-6, "ng": 4, "as": 3.2e-12, "ad": 1.6e-12, "ps": 17.6e-6, "pd": 11.2e-6}
    wrong = [f"{key} {got.get(key)} for {want}" for key, want in expected.items()
             if key not in got or not near(got[key], want)]
    if wrong:
        return False, ", ".join(wrong)
    if "C0 g vss 12.5f" not in text:
        return False, "the capacitor was not copied"
    return True, "4 fingers into w=8u ng=4, areas and perimeters summed with the swapped finger turned"


def fold_islands():
    code, text = run("fold_islands")
    if code != 0:
        return False, f"exit {code}"
    expected = ["X0 vss rfin dantenna l=0.48u w=0.48u m=4", "X2 rfin vdd dpantenna l=0.48u w=0.48u m=2",
                "X4 vss rfin dantenna l=0.96u w=0.48u m=1", "X5 stack vss dpantenna l=0.48u w=0.48u m=1"]
    lines = [line for line in text.splitlines() if line.startswith("X")]
    if lines != expected:
        return False, f"islands folded into {lines}"
    if "C0 rfin vss 40f" not in text:
        return False, "the capacitor was not copied"
    return True, "seven antenna diodes into four instances, an m=2 island counted twice, sizes kept apart"


def must_fail(name):
    code, text = run(name)
    if code == 0 or text:
        return False, "ran clean, but it must fail"
    return True, "failed as it must"


def main():
    failed = 0
    checks = (("fold_fingers", fold_fingers), ("fold_islands", fold_islands),
              ("fold_garbled", lambda: must_fail("fold_garbled")), ("fold_none", lambda: must_fail("fold_none")),
              ("fold_islands_fraction", lambda: must_fail("fold_islands_fraction")))
    for name, check in checks:
        ok, note = check()
        failed += not ok
        print(f"{'pass ' if ok else 'FAIL '} {name}: {note}")
    print(f"{len(checks) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

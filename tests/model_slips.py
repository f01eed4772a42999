#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
TESTS = ("model_equations.py", "model_noise.py")
TIMEOUT_SECONDS = 600

# each slip with the tests that must catch it
SLIPS = {
    "lg_noise_doubled": ("test_lg_loss_noise",),
    "junction_noise_doubled": ("test_interferer_junction_noise",),
    "ls_loss_doubled": ("test_losses_from_q", "test_ls_loss_in_input_impedance"),
    "ls_noise_dropped": ("test_ls_loss_noise",),
    "ld_noise_doubled": ("test_ld_loss_noise",),
    "g1_as_average": ("test_stage_fundamental_under_blocker",),
    "clamp_edge_whole_period": ("test_clamp_edge_quarter_period",),
}
# slips of SLIPS that no test catches, each with its reason
MISSES = {}

FAILED = re.compile(r"^FAIL\s+(test_\w+)", re.MULTILINE)
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def copy_project(work):
    for folder in ("model", "tests"):
        shutil.copytree(ROOT / folder, work / folder, ignore=shutil.ignore_patterns("__pycache__"))


def apply(patch, work):
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                            cwd=work, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply: {(result.stdout + result.stderr).strip()}")


def failing_tests(work):
    """Names of the model's tests that fail on the copy in work."""
    failing = set()
    for test in TESTS:
        result = subprocess.run([sys.executable, str(work / "tests" / test)], cwd=work,
                                capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
        summary = SUMMARY.findall(result.stdout)
        if not summary:
            raise RuntimeError(f"{test} printed no summary:\n{result.stdout}{result.stderr}")
        names = set(FAILED.findall(result.stdout))
        if int(summary[-1][1]) != len(names) or (result.returncode != 0) != bool(names):
            raise RuntimeError(f"{test} exited {result.returncode} with {summary[-1][1]} failures "
                               f"but named {len(names)}")
        failing |= names
    return failing


def main():
    patches = {path.name[len("model_"):-len(".patch")]: path for path in sorted(FAULTS.glob("model_*.patch"))}
    unlisted = sorted(set(patches) ^ set(SLIPS) | set(MISSES) - set(SLIPS))
    if unlisted:
        print(f"FAIL slips and patches differ: {', '.join(unlisted)}")
        return 1

    with tempfile.TemporaryDirectory(prefix="model_slips_") as folder:
        work = Path(folder) / "clean"
        copy_project(work)
        baseline = failing_tests(work)
    if baseline:
        print(f"FAIL the unpatched model already fails {', '.join(sorted(baseline))}")
        return 1

    failures = 0
    for name, expected in SLIPS.items():
        patch = patches[name]
        for line in patch.read_text().splitlines()[:1]:
            if "deliberate test bug" not in line:
                print(f"FAIL {name}: {patch.name} does not begin by saying it is a deliberate test bug")
                failures += 1
        with tempfile.TemporaryDirectory(prefix=f"model_slip_{name}_") as folder:
            work = Path(folder)
            copy_project(work)
            try:
                apply(patch, work)
                caught = failing_tests(work)
            except (RuntimeError, subprocess.TimeoutExpired) as error:
                print(f"FAIL {name}: {error}")
                failures += 1
                continue

        if name in MISSES:
            verdict = "missed, listed" if not caught else "caught, but listed as a miss"
            ok = not caught
            note = MISSES[name] if not caught else ", ".join(sorted(caught))
        else:
            absent = [test for test in expected if test not in caught]
            ok = bool(caught) and not absent
            verdict = "caught" if ok else "missed" if not caught else "caught by others"
            note = ", ".join(sorted(caught)) or "no test failed"
            if absent:
                note += f"; expected {', '.join(absent)}"
        failures += not ok
        print(f"{'pass' if ok else 'FAIL'} {name}: {verdict} ({note})")

    print(f"{len(SLIPS) - failures} passed, {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

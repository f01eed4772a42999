#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench
import record

results = []


def case(name, function):
    try:
        function()
    except AssertionError as error:
        results.append((name, False, str(error)))
    else:
        results.append((name, True, ""))


def raises(function, *arguments):
    try:
        function(*arguments)
    except (ValueError, OSError, bench.blocks.MeasurementError):
        return True
    return False


def error_both_orders():
    assert abs(bench.s21_error_db(18.25, 17.0) - 1.25) < 1e-12
    assert abs(bench.s21_error_db(17.0, 18.25) - 1.25) < 1e-12
    assert abs(bench.s21_error_db(-3.0, 2.0) - 5.0) < 1e-12


def error_garbled():
    assert raises(bench.s21_error_db, float("nan"), 17.0)
    assert raises(bench.s21_error_db, 17.0, "17.0")
    assert raises(bench.s21_error_db, None, 17.0)


def low_band_error_both_orders():
    assert abs(bench.s21_low_error_db(16.68, 16.51) - 0.17) < 1e-12
    assert abs(bench.s21_low_error_db(16.51, 16.68) - 0.17) < 1e-12
    assert abs(bench.s21_low_error_db(-1.0, 1.0) - 2.0) < 1e-12


def low_band_error_garbled():
    assert raises(bench.s21_low_error_db, float("nan"), 16.5)
    assert raises(bench.s21_low_error_db, 16.5, "16.5")
    assert raises(bench.s21_low_error_db, 16.5, None)


def noise_at_grid():
    table = np.column_stack([np.linspace(1e9, 5e9, bench.NOISE_POINTS), np.arange(bench.NOISE_POINTS, dtype=float)])
    for frequency in (2.30e9, 2.35e9, 2.40e9, 2.65e9):
        assert bench.noise_at(table, frequency) == round((frequency - 1e9)/50e6), frequency
    assert raises(bench.noise_at, table, 2.36e9)


def band_select_lines():
    assert bench.blocks.band_select(True) == "Rband low_band supply 1k"
    assert bench.blocks.band_select(False) == "Rband low_band vss 1k"
    assert "Rband low_band supply 1k" in bench.transistor_noise_deck(True, "_low")
    assert "transistor_noise_low.txt" in bench.transistor_noise_deck(True, "_low")
    assert "Rband low_band vss 1k" in bench.blocks.transistor_deck()
    assert "transistor_s_low.txt" in bench.blocks.transistor_deck(True, "_low")


def nf_error_both_orders():
    assert abs(bench.nf_error_db(1.28, 1.36) - 0.08) < 1e-12
    assert abs(bench.nf_error_db(1.36, 1.28) - 0.08) < 1e-12
    assert abs(bench.nf_error_db(-0.5, 0.5) - 1.0) < 1e-12


def nf_error_garbled():
    assert raises(bench.nf_error_db, float("inf"), 1.3)
    assert raises(bench.nf_error_db, 1.3, "1.3")
    assert raises(bench.nf_error_db, 1.3, None)
    assert raises(bench.nf_error_db, True, 1.3)


def noise_deck_is_the_noise_bench():
    deck = bench.noise_bench_deck()
    assert "$ROOT" not in deck, "the noise bench's $ROOT was left in the deck"
    assert f".include {ROOT}/benches/methods/noise_figure.inc" in deck, deck
    assert "Rsource port source 50 noisy=0" in deck, deck
    assert deck.rstrip().endswith("print nf_db > transistor_nf.txt\n.endc"), deck
    assert ".end\n" not in deck.replace(".endc", ""), "the deck keeps the bench's own .end"


def noise_deck_broken():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "noise.sp"
        assert raises(bench.noise_bench_deck, path), "a missing noise bench passed"
        text = (ROOT / "benches" / "noise.sp").read_text()
        path.write_text(text.replace(".end\n", ""))
        assert raises(bench.noise_bench_deck, path), "a noise bench cut before .end passed"
        path.write_text(text.replace("noise_figure.inc", "tone.inc"))
        assert raises(bench.noise_bench_deck, path), "a noise bench without its method passed"


def noise_figure_unreadable():
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "transistor_nf.txt"
        path.write_text("nf_db = 1.3647\n")
        assert bench.blocks.read_values(path, ["nf_db"])["nf_db"] == 1.3647
        for text in ("", "nf_db = nan\n", "nf_db = 1.36.47\n", "inoise = 1e-9\n"):
            path.write_text(text)
            assert raises(bench.blocks.read_values, path, ["nf_db"]), f"{text!r} passed"


def bench_without_run_folder():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    with tempfile.TemporaryDirectory() as folder:
        environment["SIGNOFF_DIR"] = folder
        result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=environment,
                                capture_output=True, text=True, timeout=60)
    assert result.returncode != 0, "bench.py passed without its signoff environment"
    assert "s21_err_db" not in result.stdout, "bench.py printed a figure without a simulation"


def bench_unknown_argument():
    for arguments in (["--interferers"], ["--interferer", "0"]):
        result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"), *arguments],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 2, f"bench.py {arguments} returned {result.returncode}"
        assert "unknown argument" in result.stderr, result.stderr


HEADER = "level_dbm,rfin_peak_v,rfin_bias_v,rfin_amplitude_v,conductance_ms,average_conductance_ms,s21_db,s11_db,nf_db,rfin_trough_v\n"


def write_corner(root, corner, rows):
    folder = Path(root) / "spec" / "model_interferer" / corner
    folder.mkdir(parents=True)
    (folder / "interferer.csv").write_text(HEADER + "".join(rows))


def record_picks_worst_corner():
    for order in ((("tt", "18.0"), ("slow_hot", "16.0")), (("tt", "16.0"), ("slow_hot", "18.0"))):
        with tempfile.TemporaryDirectory() as root:
            for corner, gain in order:
                write_corner(root, corner, ["0,1.4,0.6,0.8,0.1,0.1,18.5,-12,1.3,-0.2\n",
                                            f"30,12.0,0.6,11.4,1.0,2.0,{gain},-10,2.0,-10.8\n"])
            text = record.record(root, ["tt", "slow_hot"])
            least = dict(order)
            worst_corner = min(least, key=lambda corner: float(least[corner]))
            assert f"least S21 16.00 dB at {worst_corner}" in text, text


def record_marks_missing_and_garbled():
    with tempfile.TemporaryDirectory() as root:
        write_corner(root, "tt", ["0,1.4,0.6,0.8,0.1,0.1,18.5,-12,1.3,-0.2\n", "30,12.0,0.6,11.4,1.0,2.0,18.0,-10,2.0,-10.8\n"])
        write_corner(root, "fast_hot", ["30,12.0,0.6,eleven,1.0,2.0,18.0,-10,2.0,-10.8\n"])
        text = record.record(root, ["tt", "slow_hot", "fast_hot"])
        assert "slow_hot | failed" in text, text
        assert "tt | done" in text, text
        assert "fast_hot | failed" in text, text
        assert record.failed(text)


case("s21 error, both orders", error_both_orders)
case("s21 error, garbled figures", error_garbled)
case("low-band s21 error, both orders", low_band_error_both_orders)
case("low-band s21 error, garbled figures", low_band_error_garbled)
case("noise sweep holds both bands' frequencies", noise_at_grid)
case("low_band tied to the supply or to vss", band_select_lines)
case("nf error, both orders", nf_error_both_orders)
case("nf error, garbled figures", nf_error_garbled)
case("noise deck from the noise bench", noise_deck_is_the_noise_bench)
case("noise deck from a missing or broken noise bench", noise_deck_broken)
case("noise figure file garbled or missing", noise_figure_unreadable)
case("model bench without its run folder", bench_without_run_folder)
case("model bench with an unknown argument", bench_unknown_argument)
case("interferer record, worst corner in both orders", record_picks_worst_corner)
case("interferer record, missing and garbled corners", record_marks_missing_and_garbled)

for name, passed, message in results:
    print(f"{'pass' if passed else 'FAIL'} {name}" + (f": {message}" if message else ""))
failures = sum(1 for _, passed, _ in results if not passed)
print(f"{len(results) - failures} passed, {failures} failed")
sys.exit(1 if failures else 0)

#!/usr/bin/env python3
import math
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import amplifier  # noqa: E402
import blocker_model  # noqa: E402
import blocks  # noqa: E402
from model_equations import build_parameters, close, ideal_case, put_large_signal, run_tests  # noqa: E402

GATE = np.linspace(-1.5, 3.5, 1001)
DRAIN = np.linspace(-2.0, 5.0, 141)
BENCH_LINES = {"blocker_dbm": "0", "probe_dbm": "-40", "probe_gain_db": "0.8", "rfin_mean_v": "0.56",
               "rfin_op_v": "0.576", "supply_mean_ma": "6.9"}


def square_law(scale, threshold, conductance=0.0):
    current = scale * np.maximum(GATE - threshold, 0)[:, None] ** 2 + conductance * DRAIN[None, :]
    return amplifier.CascodeTable(GATE, DRAIN, current, 0.0)


def raises(function, error, *words):
    try:
        function()
    except error as raised:
        for word in words:
            if word not in str(raised):
                raise AssertionError(f"message {str(raised)!r} does not name {word!r}")
        return
    raise AssertionError(f"no {error.__name__} was raised")


# stage describing function

def test_square_law_always_on():
    # i = K (a + A cos t)^2: mean K (a^2 + A^2/2), fundamental 2 K a A, mean gm 2 K a
    scale, overdrive, amplitude = 0.2, 0.4, 0.25
    cell = square_law(scale, 0.5)
    for angle in (0.0, math.pi / 3, -2.0):
        figures = amplifier.stage_describing_function(cell, 0.5 + overdrive, amplitude * np.exp(1j * angle), 1.2, 0j)
        close(figures["mean_a"], scale * (overdrive ** 2 + amplitude ** 2 / 2), relative=1e-3)
        close(figures["fundamental_a"], 2 * scale * overdrive * amplitude * np.exp(1j * angle), relative=1e-3)
        close(figures["gm_s"], 2 * scale * overdrive, relative=1e-3)
        close(figures["gds_s"], 0.0, absolute=1e-12)
        close(figures["outside"], 0.0)


def test_square_law_cut_off():
    # conducting for |t| < phi, cos phi = -a / A
    scale, overdrive, amplitude = 0.2, 0.1, 0.3
    phi = math.acos(-overdrive / amplitude)
    sine, cosine = math.sin(phi), math.cos(phi)
    mean = scale / math.pi * (overdrive ** 2 * phi + 2 * overdrive * amplitude * sine
                              + amplitude ** 2 * (phi + sine * cosine) / 2)
    fundamental = 2 * scale / math.pi * (overdrive ** 2 * sine + overdrive * amplitude * (phi + sine * cosine)
                                         + amplitude ** 2 * (sine - sine ** 3 / 3))
    gm = 2 * scale / math.pi * (overdrive * phi + amplitude * sine)
    figures = amplifier.stage_describing_function(square_law(scale, 0.5), 0.5 + overdrive, amplitude, 1.2, 0j)
    close(figures["mean_a"], mean, relative=2e-3)
    close(figures["fundamental_a"], fundamental, relative=2e-3)
    close(figures["gm_s"], gm, relative=2e-3)
    # gm is linear in the gate, so losing the cut-off part of the cycle raises its mean
    if not figures["gm_s"] > 2 * scale * overdrive:
        raise AssertionError("a square-law cell cut off over part of the cycle loses gm")


def test_drain_swing_through_gds():
    cell = square_law(0.0, 0.5, conductance=0.02)
    swing = 0.8 * np.exp(-1j * 0.7)
    figures = amplifier.stage_describing_function(cell, 0.6, 0j, 1.2, swing)
    close(figures["fundamental_a"], 0.02 * swing, relative=1e-9)
    close(figures["mean_a"], 0.02 * 1.2, relative=1e-9)
    close(figures["gds_s"], 0.02, relative=1e-9)


def test_square_law_with_second_harmonic():
    # i = K (a + A1 cos t + A2 cos 2t)^2: mean K (a^2 + A1^2/2 + A2^2/2), first harmonic
    # K (2 a A1 + A1 A2), second K (A1^2/2 + 2 a A2); gm = 2 K v, so its coefficients are 2 K a,
    # K A1 and K A2
    scale, overdrive, first, second = 0.2, 0.6, 0.25, -0.1
    figures = amplifier.stage_describing_function(square_law(scale, 0.5), 0.5 + overdrive, [first, second], 1.2, 0j)
    close(figures["mean_a"], scale * (overdrive ** 2 + first ** 2 / 2 + second ** 2 / 2), relative=1e-3)
    close(figures["harmonics_a"][0], scale * (2 * overdrive * first + first * second), relative=1e-3)
    close(figures["harmonics_a"][1], scale * (first ** 2 / 2 + 2 * overdrive * second), relative=1e-3)
    close(figures["fundamental_a"], figures["harmonics_a"][0])
    close(figures["gm_orders_s"][0], 2 * scale * overdrive, relative=1e-3)
    close(figures["gm_orders_s"][1], scale * first, relative=1e-3)
    close(figures["gm_orders_s"][2], scale * second, relative=1e-3)
    close(figures["gm_second_s"], figures["gm_orders_s"][2])
    close(figures["gm_orders_s"][3], 0.0, absolute=1e-6)


def test_second_harmonic_phase():
    # A2 at +90 degrees turns the second harmonic's 2 a A2 term by the same angle
    scale, overdrive, second = 0.2, 0.6, 0.1
    figures = amplifier.stage_describing_function(square_law(scale, 0.5), 0.5 + overdrive, [0j, 1j * second], 1.2, 0j)
    close(figures["harmonics_a"][1], 2j * scale * overdrive * second, relative=1e-3)
    close(figures["harmonics_a"][0], 0.0, absolute=1e-9)


def test_beyond_the_table():
    cell = square_law(0.2, 0.5, conductance=0.01)
    current, gm, gds, outside = cell.evaluate([4.5, -3.0, 1.0, 1.0], [1.0, 1.0, 7.0, -4.0])
    close(current[0], 0.2 * 3.0 ** 2 + 0.01, relative=1e-9)
    close(gm[0], 0.0)
    close(current[1], 0.01, relative=1e-9)
    close(current[2], 0.2 * 0.25 + 0.07, relative=1e-9)
    close(current[3], 0.2 * 0.25 - 0.04, relative=1e-9)
    close(gds[3], 0.01, relative=1e-9)
    if not np.all(outside):
        raise AssertionError("points past the table are not marked")
    inside = cell.evaluate(1.0, 1.0)[3]
    if inside:
        raise AssertionError("a point inside the table is marked outside")


# protection table

def test_protection_table():
    parameters = build_parameters()
    large = amplifier.check_large_signal(parameters)
    table = large.protection
    small = complex(large.tables.at("protection_y", amplifier.INTERFERER_HZ))
    admittance, mean, extrapolated = table.at(0.0)
    close(admittance, small)
    close(mean, 0.0)
    admittance, mean, extrapolated = table.at(2.0)
    close(admittance.real, small.real + 0.5e-3, relative=1e-9)
    close(mean, 0.5e-6, relative=1e-9)
    if extrapolated:
        raise AssertionError("2 V lies inside the table")
    admittance, mean, extrapolated = table.at(30.0)
    close(mean, 2e-5, relative=1e-9)
    if not extrapolated:
        raise AssertionError("30 V lies past the table")


def test_probe_protection_scaled():
    large = amplifier.check_large_signal(build_parameters())
    small = large.protection.admittance_s[0]
    change = amplifier.probe_protection(large, small + 2e-3 + 1e-3j)
    close(change, 2e-3 + 1e-3j * 2.65 / 2.5, relative=1e-9)
    close(amplifier.probe_protection(large, small), 0.0)


# load line and probe gain

def test_linear_cell_keeps_linear_gain():
    # a linear cell at the stage's own gm and gds: every level gives the small-signal S21 and the
    # drain phasor of the linear nodes
    case = ideal_case()
    case["cascode"].update(gm_s=0.05, gout_s=2e-3)
    parameters = build_parameters(case)
    put_large_signal(parameters, case, parameters["protection.y_real"], parameters["protection.y_imag"],
                     square_law=False)
    small = amplifier.figures(parameters)["s21_db"]
    large = amplifier.check_large_signal(parameters)
    blocker = amplifier._Blocker(large)
    for row in amplifier.interferer(parameters, [-10.0, -3.0]):
        close(row["s21_db"], small, absolute=1e-9)
        close(row["gm_ratio"], 1.0, relative=1e-9)
        close(row["drain_amplitude_v"], abs(blocker.linear(row["emf_v"])[4:6] @ [1, 1j]), relative=1e-6)


def test_table_beyond_grid():
    # past the grid a table is its edge's conductance and capacitance
    tables = amplifier.check_parameters(build_parameters())
    edge = tables.frequency_hz[-1]
    inside = complex(tables.at("protection_y", edge))
    close(complex(tables.at("protection_y", 2 * edge)), inside.real + 2j * inside.imag, relative=1e-12)
    low = tables.frequency_hz[0]
    inside = complex(tables.at("protection_y", low))
    close(complex(tables.at("protection_y", low / 4)), inside.real + 0.25j * inside.imag, relative=1e-12)


def test_probe_alone_is_the_network():
    # with the probe as its only sideband the blocker's harmonics do not enter
    parameters = build_parameters()
    large = amplifier.check_large_signal(parameters)
    network = amplifier.s_parameters(parameters, [amplifier.CENTRE_HZ])
    orders = [large.gm_s, 0.02 + 0.01j, 0.01j, 0.005]
    gain = amplifier.probe_s21(large, large.stage, large.protection.admittance_s[0], orders, orders, (0,))
    close(gain, network.s[0, 1, 0], relative=1e-9)
    raises(lambda: amplifier.probe_s21(large, large.stage, large.protection.admittance_s[0], orders, orders, (-2, -1)),
           ValueError, "sidebands")


def test_sideband_coupling_order():
    # the drain's first-order gds couples fp + fb and fp - fb to the probe in conjugate pairs, so
    # the gain is the same for a coefficient and for that coefficient turned by a blocker delay
    parameters = build_parameters()
    large = amplifier.check_large_signal(parameters)
    small = large.protection.admittance_s[0]
    gds = [0.0, 0.03, 0.02, 0.0]
    turned = [value * np.exp(-1j * order * 0.9) for order, value in enumerate(gds)]
    gm = [large.gm_s, 0.0, 0.0, 0.0]
    sidebands = (-2, -1, 0, 1)
    plain = amplifier.probe_s21(large, large.stage, small, gm, gds, sidebands)
    close(abs(amplifier.probe_s21(large, large.stage, small, gm, turned, sidebands)), abs(plain), relative=1e-9)
    alone = amplifier.probe_s21(large, large.stage, small, gm, gds, (0,))
    if not abs(abs(plain) / abs(alone) - 1) > 1e-3:
        raise AssertionError("the sidebands leave the probe's gain as it was")


def test_image_pair_by_hand():
    # the probe and its image at 2 fb - fp alone: the image's nodes are the conjugate network at
    # 2.35 GHz, reached from the probe through the second-order coefficient and back through its
    # conjugate
    parameters = build_parameters()
    large = amplifier.check_large_signal(parameters)
    small = large.protection.admittance_s[0]
    gm_second, gds_second = 0.01 - 0.02j, 0.004 + 0.003j
    scale = large.stage.gm_s / large.gm_s
    probe, source_branch, *_ = amplifier._nodal_matrix(large.tables, large.stage, np.array([2.65e9]))
    image, *_ = amplifier._nodal_matrix(large.tables, large.stage, np.array([2.35e9]))
    matrix = np.block([[probe[0], amplifier._device_coupling(scale * gm_second, gds_second)],
                       [amplifier._device_coupling(np.conj(scale * gm_second), np.conj(gds_second)),
                        np.conj(image[0])]])
    drive = np.zeros(8, dtype=complex)
    drive[0] = 1 / source_branch[0]
    expected = 2 * np.linalg.solve(matrix, drive)[3]
    orders = [large.gm_s, 0.0, gm_second]
    gain = amplifier.probe_s21(large, large.stage, small, orders, [large.gds_s, 0.0, gds_second], (-2, 0))
    close(gain, expected, relative=1e-9)
    flipped = amplifier.probe_s21(large, large.stage, small, orders, [large.gds_s, 0.0, gds_second], (0, 2))
    if abs(flipped - expected) < 1e-3 * abs(expected):
        raise AssertionError("the image above the probe gives the image below it")


def test_linear_cell_has_no_harmonics():
    case = ideal_case()
    case["cascode"].update(gm_s=0.05, gout_s=2e-3)
    parameters = build_parameters(case)
    put_large_signal(parameters, case, parameters["protection.y_real"], parameters["protection.y_imag"],
                     square_law=False)
    large = amplifier.check_large_signal(parameters)
    blocker = amplifier._Blocker(large)
    x = blocker.solve(0.2, np.zeros(2 + 6 * blocker.harmonics), 0.0)
    wave = blocker.waveforms(x)
    for name in ("gates", "sources", "drains"):
        close(np.max(np.abs(wave[name][1:])), 0.0, absolute=1e-9)


def test_no_blocker_gives_s21():
    parameters = build_parameters()
    large = amplifier.check_large_signal(parameters)
    stage = amplifier.probe_stage(large, large.gm_s, large.gds_s)
    if stage != large.stage:
        raise AssertionError("the operating point's gm and gds change the stage")
    small = amplifier.figures(parameters)["s21_db"]
    row = amplifier.interferer(parameters, [-80.0])[0]
    close(row["s21_db"], small, absolute=1e-4)


def test_compression_lowers_gain():
    # a square law that saturates at twice its operating current
    parameters = build_parameters()
    current = np.asarray(parameters["cascode_table.current_a"])
    parameters["cascode_table.current_a"] = np.minimum(current, 2 * 0.0065).tolist()
    rows = amplifier.interferer(parameters, [-30.0, -10.0, 0.0])
    gains = [row["s21_db"] for row in rows]
    if not gains[0] > gains[1] > gains[2]:
        raise AssertionError(f"the probe's gain does not fall with the blocker: {gains}")
    if not rows[2]["gm_ratio"] < 0.9:
        raise AssertionError("a square-law cell keeps its gm under a 0 dBm blocker")


def test_rfin_mean_from_rb():
    parameters = build_parameters()
    row = amplifier.interferer(parameters, [20.0])[0]
    close(row["offset_v"], 0.62 - 41500.0 * row["protection_mean_a"], relative=1e-12)
    if not row["protection_mean_a"] > 0:
        raise AssertionError("the fabricated protection draws no mean current at 20 dBm")


def test_large_signal_garbled():
    parameters = build_parameters()
    del parameters["cascode_table.current_a"]
    raises(lambda: amplifier.interferer(parameters, [0.0]), ValueError, "cascode_table.current_a")
    parameters = build_parameters()
    parameters["cascode_table.current_a"] = parameters["cascode_table.current_a"][:-1]
    raises(lambda: amplifier.interferer(parameters, [0.0]), ValueError, "cascode_table.current_a", "shape")
    parameters = build_parameters()
    parameters["protection_blocker.amplitude_v"] = [1.0, 1.0, 10.0]
    raises(lambda: amplifier.interferer(parameters, [0.0]), ValueError, "protection_blocker.amplitude_v")
    parameters = build_parameters()
    parameters["protection_blocker.mean_current_a"][1] = "garbled"
    raises(lambda: amplifier.interferer(parameters, [0.0]), ValueError, "protection_blocker.mean_current_a")
    parameters = build_parameters()
    parameters["cascode.drain_v"] = 9.0
    raises(lambda: amplifier.interferer(parameters, [0.0]), ValueError, "outside")


# block run arithmetic

def test_blocker_phasors():
    _, window_to = blocks.blocker_window()
    values = {"reference_rfin_v": 0.60, "held_rfin_v": 0.606, "held_current_a": 1e-8, "rfin_mean_v": 0.9,
              "current_mean_a": -5e-6, "rfin_cosine_v": 0.5, "rfin_sine_v": -0.25,
              "current_cosine_a": 1e-3, "current_sine_a": 0.0, "covered_s": window_to}
    result = blocks.blocker_phasors(values)
    close(result["amplitude_v"], abs(1 + 0.5j), relative=1e-12)
    close(result["admittance_s"], 2e-3 / (1 + 0.5j), relative=1e-12)
    close(result["mean_current_a"], -5e-6 - 1e-8, relative=1e-12)
    close(result["rfin_shift_pct"], 1.0, relative=1e-9)
    values["covered_s"] = window_to / 2
    raises(lambda: blocks.blocker_phasors(values), blocks.MeasurementError, "before its window")


def test_fold_protection():
    text, islands = blocks.fold_protection(ROOT / "tests" / "cases" / "fold_protection.spice")
    if islands != 5:
        raise AssertionError(f"{islands} islands folded, expected 5")
    for line in ("Xgroup0 rfin vdd dpantenna l=0.48u w=0.48u m=2", "Xgroup1 vss rfin dantenna l=0.48u w=0.48u m=3",
                 "Cw0 rfin vss 4e-14"):
        if line not in text:
            raise AssertionError(f"the folded subcircuit lacks {line!r}")
    folded, islands = blocks.fold_protection(ROOT / "tests" / "cases" / "fold_protection_folded.spice")
    if islands != 5 or "Xgroup1 vss rfin dantenna l=0.48u w=0.48u m=3" not in folded:
        raise AssertionError(f"already folded islands counted as {islands}")
    raises(lambda: blocks.fold_protection(ROOT / "tests" / "cases" / "fold_protection_unknown.spice"),
           blocks.MeasurementError, "does not know")
    raises(lambda: blocks.fold_protection(ROOT / "tests" / "cases" / "fold_garbled.spice"),
           blocks.MeasurementError, "esd_rfin")


def test_fold_check_both_ways():
    blocks.check_fold([1.0, 2.0], [1.005e-3, -0.995e-3], [1e-3, -1e-3])
    raises(lambda: blocks.check_fold([1.0], [1.02e-3], [1e-3]), blocks.MeasurementError, "folded")
    raises(lambda: blocks.check_fold([1.0], [1e-3], [1.02e-3]), blocks.MeasurementError, "folded")


# post script

def write_bench(folder, lines):
    (pathlib.Path(folder) / blocker_model.BENCH_FILE).write_text("".join(f"{name} = {value}\n" for name, value in lines.items()))


def test_bench_file_read():
    with tempfile.TemporaryDirectory() as folder:
        write_bench(folder, BENCH_LINES)
        values = blocker_model.read_bench(folder)
    close(values["probe_gain_db"], 0.8)
    close(values["blocker_dbm"], 0.0)


def test_bench_file_faults():
    with tempfile.TemporaryDirectory() as folder:
        raises(lambda: blocker_model.read_bench(folder), blocks.MeasurementError, "missing")
        lines = dict(BENCH_LINES)
        del lines["probe_gain_db"]
        write_bench(folder, lines)
        raises(lambda: blocker_model.read_bench(folder), blocks.MeasurementError, "probe_gain_db")
        for garbled in ("abc", "nan", "1.2.3"):
            write_bench(folder, dict(BENCH_LINES, probe_gain_db=garbled))
            raises(lambda: blocker_model.read_bench(folder), blocks.MeasurementError, "probe_gain_db")
        write_bench(folder, dict(BENCH_LINES, probe_dbm="-10"))
        raises(lambda: blocker_model.read_bench(folder), blocks.MeasurementError, "below")
        (pathlib.Path(folder) / blocker_model.BENCH_FILE).write_text("probe_gain_db 0.8\n")
        raises(lambda: blocker_model.read_bench(folder), blocks.MeasurementError, "unreadable")


def test_gain_error_both_orders():
    close(blocker_model.gain_error_db(0.8, -1.2), 2.0, relative=1e-12)
    close(blocker_model.gain_error_db(-1.2, 0.8), 2.0, relative=1e-12)
    close(blocker_model.gain_error_db(-7.9, -12.3), 4.4, relative=1e-12)
    for model, transistor in ((float("nan"), 0.8), (0.8, "0.8"), (None, 0.8), (0.8, True)):
        raises(lambda: blocker_model.gain_error_db(model, transistor), ValueError, "finite")


def test_post_fails_without_its_inputs():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    script = str(ROOT / "model" / "blocker_model.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True, timeout=60)
    if result.returncode == 0 or "model_probe_gain_db" in result.stdout:
        raise AssertionError("the post script passed without its signoff environment")
    with tempfile.TemporaryDirectory() as folder:
        header = pathlib.Path(folder) / "header.spice"
        header.write_text("* empty\n")
        environment.update(SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(header),
                           SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
        result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True,
                                timeout=60)
    if result.returncode == 0 or "model_probe_gain_db" in result.stdout:
        raise AssertionError("the post script passed without blocker.txt")
    if "blocker.txt" not in result.stderr:
        raise AssertionError(f"the post script does not name the missing file: {result.stderr!r}")


def test_deck_header():
    deck = """* run at tt, 1.2 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
.param blocker_dbm=0.0
.include cells.spice
Vsupply supply 0 dc {vdd}
"""
    with tempfile.TemporaryDirectory() as folder:
        folder = pathlib.Path(folder)
        (folder / "run.sp").write_text(deck)
        header = blocker_model.deck_header(folder, folder / "model" / "header.spice").read_text()
        if ".temp 27" not in header or "cells.spice" in header or "Vsupply" in header:
            raise AssertionError(f"the header taken from run.sp is {header!r}")
        (folder / "run.sp").write_text(deck.replace(".include cells.spice\n", ""))
        raises(lambda: blocker_model.deck_header(folder, folder / "header.spice"), blocks.MeasurementError,
               "cells.spice")
        (folder / "run.sp").write_text(deck.replace(".temp 27\n", ""))
        raises(lambda: blocker_model.deck_header(folder, folder / "header.spice"), blocks.MeasurementError, ".temp")
        (folder / "run.sp").unlink()
        raises(lambda: blocker_model.deck_header(folder, folder / "header.spice"), blocks.MeasurementError, "missing")


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())

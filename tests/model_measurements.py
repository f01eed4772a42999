#!/usr/bin/env python3
import cmath
import math
import shutil
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402

CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "cases"
BOLTZMANN = 1.380649e-23
CHECK_HZ = (1.0e9, 2.0e9, 2.65e9, 3.3e9, 5.0e9)


def run_case(deck):
    folder = RUNS / Path(deck).stem
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(CASES / deck, folder / deck)
    blocks.run_ngspice(folder / deck)
    return folder


def assert_close(measured, expected, what, magnitude=0.01, degrees=1.0):
    measured = complex(measured)
    expected = complex(expected)
    ratio = abs(measured)/abs(expected)
    if abs(ratio - 1) > magnitude:
        raise AssertionError(f"{what}: magnitude {abs(measured):.6g}, expected {abs(expected):.6g}")
    phase = math.degrees(cmath.phase(measured/expected))
    if abs(phase) > degrees:
        raise AssertionError(f"{what}: phase off by {phase:.3f} degrees")


def assert_raises(function, *arguments):
    try:
        function(*arguments)
    except blocks.MeasurementError:
        return
    raise AssertionError(f"{function.__name__} did not raise")


# closed forms

def rlc_two_port_s(frequency):
    omega = 2*math.pi*frequency
    series = 20 + 1j*omega*2e-9 + 1/(1j*omega*1.8e-12)
    couple = 1/100
    y11 = 50*(1/series + couple)
    y12 = -50*couple
    y21 = 50*(-couple + 30e-3)
    y22 = 50*(couple + 1/200)
    delta = (1 + y11)*(1 + y22) - y12*y21
    return {"s11": ((1 - y11)*(1 + y22) + y12*y21)/delta, "s21": -2*y21/delta,
            "s12": -2*y12/delta, "s22": ((1 + y11)*(1 - y22) + y12*y21)/delta}


def rc_two_port_y(frequency):
    capacitor = 1j*2*math.pi*frequency*1e-12
    return np.array([[1/1000 + capacitor, -capacitor], [-capacitor + 5e-3, 1/500 + capacitor]])


# cases

def case_rlc_s_parameters():
    folder = run_case("model_rlc_sp.sp")
    frequency, (s11, s21, s12, s22) = blocks.read_complex(folder / "s.txt", 4)
    s = blocks.s_matrix(s11, s21, s12, s22)
    for target in CHECK_HZ:
        k = blocks.index_at(frequency, target)
        expected = rlc_two_port_s(frequency[k])
        assert_close(s[k, 0, 0], expected["s11"], f"s11 at {target:.3g} Hz")
        assert_close(s[k, 1, 0], expected["s21"], f"s21 at {target:.3g} Hz")
        assert_close(s[k, 0, 1], expected["s12"], f"s12 at {target:.3g} Hz")
        assert_close(s[k, 1, 1], expected["s22"], f"s22 at {target:.3g} Hz")


def case_rlc_resonance():
    folder = run_case("model_rlc_sp.sp")
    frequency, (s11, *_) = blocks.read_complex(folder / "s.txt", 4)
    k = blocks.index_at(frequency, 2.65e9)
    expected = rlc_two_port_s(frequency[k])["s11"]
    if abs(blocks.db(s11[k]) - 20*math.log10(abs(expected))) > 0.05:
        raise AssertionError(f"s11 {blocks.db(s11[k]):.3f} dB at 2.65 GHz")


def case_rc_admittance():
    folder = run_case("model_rc_admittance.sp")
    columns = []
    for drive in ("a", "b"):
        frequency, currents = blocks.read_complex(folder / f"drive_{drive}.txt", 2)
        columns.append(np.stack(currents, axis=-1))
    admittance = blocks.admittance_from_currents(np.stack(columns, axis=-1))
    for target in CHECK_HZ:
        k = blocks.index_at(frequency, target)
        expected = rc_two_port_y(frequency[k])
        for i in range(2):
            for j in range(2):
                assert_close(admittance[k, i, j], expected[i, j], f"y{i + 1}{j + 1} at {target:.3g} Hz")


def case_rc_admittance_to_s():
    folder = run_case("model_rc_admittance.sp")
    columns = []
    for drive in ("a", "b"):
        frequency, currents = blocks.read_complex(folder / f"drive_{drive}.txt", 2)
        columns.append(np.stack(currents, axis=-1))
    s = blocks.s_from_admittance(blocks.admittance_from_currents(np.stack(columns, axis=-1)))
    one_port = blocks.s_from_admittance(blocks.admittance_from_currents(columns[0][:, 0]))
    for target in CHECK_HZ:
        k = blocks.index_at(frequency, target)
        y = 50*rc_two_port_y(frequency[k])
        delta = (1 + y[0, 0])*(1 + y[1, 1]) - y[0, 1]*y[1, 0]
        assert_close(s[k, 1, 0], -2*y[1, 0]/delta, f"s21 at {target:.3g} Hz")
        assert_close(s[k, 0, 1], -2*y[0, 1]/delta, f"s12 at {target:.3g} Hz")
        assert_close(s[k, 0, 0], ((1 - y[0, 0])*(1 + y[1, 1]) + y[0, 1]*y[1, 0])/delta, f"s11 at {target:.3g} Hz")
        assert_close(one_port[k], (1 - y[0, 0])/(1 + y[0, 0]), f"one-port s11 at {target:.3g} Hz")


def case_sense_noise():
    folder = run_case("model_sense_noise.sp")
    table = blocks.read_table(folder / "noise.txt", 2)
    blocks.check_grid(table[:, 0])
    current = blocks.noise_current_from_sense(table[:, 1], 1.0, np.full(len(table), 1/20 + 1/1e6))
    expected = 4*BOLTZMANN*(27 + 273.15)/20
    if not np.allclose(current, expected, rtol=0.01, atol=0):
        raise AssertionError(f"noise {current[0]:.4g} A2/Hz, expected {expected:.4g}")


def case_clamp_delay():
    folder = run_case("model_clamp_step.sp")
    table = blocks.read_table(folder / "clamp.txt", 3)
    delay, peak = blocks.turn_on_delay(table[:, 0], table[:, 1], table[:, 2])
    expected = 3.05e-9 + 1e-9/12*math.log(2) - 1.25e-9
    if abs(delay - expected) > 0.02*expected or abs(peak - 0.1) > 0.002:
        raise AssertionError(f"delay {delay*1e9:.4f} ns and peak {peak:.4g} A, expected {expected*1e9:.4f} ns and 0.1 A")


def humps(first, second):
    time_s = np.linspace(0, 20e-9, 2001)
    supply = np.where(time_s < 1e-9, 0.0, 1.2)
    supply[100:111] = np.linspace(0, 1.2, 11)
    current = (first*np.exp(-((time_s - 5e-9)/1e-9)**2) + second*np.exp(-((time_s - 12e-9)/1e-9)**2))
    return time_s, supply, current


def case_delay_larger_hump_first():
    time_s, supply, current = humps(1.0, 0.4)
    delay, peak = blocks.turn_on_delay(time_s, supply, current)
    expected = 5e-9 - 1e-9*math.sqrt(math.log(2)) - 1.05e-9
    if abs(peak - 1.0) > 1e-3 or abs(delay - expected) > 0.01e-9:
        raise AssertionError(f"delay {delay*1e9:.4f} ns, peak {peak:.4g}")


def case_delay_larger_hump_second():
    time_s, supply, current = humps(0.4, 1.0)
    delay, peak = blocks.turn_on_delay(time_s, supply, current)
    expected = 12e-9 - 1e-9*math.sqrt(math.log(2)) - 1.05e-9
    if abs(peak - 1.0) > 1e-3 or abs(delay - expected) > 0.01e-9:
        raise AssertionError(f"delay {delay*1e9:.4f} ns, peak {peak:.4g}")


def case_delay_without_current():
    time_s, supply, current = humps(0.0, 0.0)
    assert_raises(blocks.turn_on_delay, time_s, supply, current)


def case_delay_supply_never_rises():
    time_s, _, current = humps(1.0, 0.4)
    assert_raises(blocks.turn_on_delay, time_s, np.zeros_like(time_s), current)


def case_delay_supply_already_up():
    time_s, _, current = humps(1.0, 0.4)
    assert_raises(blocks.turn_on_delay, time_s, np.full_like(time_s, 1.2), current)


def case_dc_resistance():
    voltage = np.array([0.57, 0.575, 0.58])
    if abs(blocks.dc_resistance(voltage, (voltage - 0.575)/41e3) - 41e3) > 1:
        raise AssertionError("41 kohm not found")
    assert_raises(blocks.dc_resistance, voltage, -(voltage - 0.575)/41e3)


def band_run():
    folder = RUNS / "model_band_switch"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(".param vdd=1.2\n")
    runs = blocks.Runs(folder, header, CASES / "model_band_switch.spice")
    return runs, blocks.band_admittance(runs, "on", 0.58, 0.01)


def case_band_admittance():
    runs, admittance = band_run()
    frequency = blocks.expected_frequency()
    for target in (2.35e9, 2.65e9):
        k = blocks.index_at(frequency, target)
        omega = 2*math.pi*frequency[k]
        branch = 1/(30 + 1/(1j*omega*200e-15))
        expected = np.array([[branch, -branch], [-branch, branch + 1j*omega*50e-15]])
        for i in range(2):
            for j in range(2):
                assert_close(admittance[k, i, j], expected[i, j], f"band y{i + 1}{j + 1} at {target:.3g} Hz",
                             magnitude=1e-4, degrees=0.01)


def case_band_output_missing_or_garbled():
    runs, _ = band_run()
    folder = runs.folder
    text = (folder / "band_on_s.txt").read_text()
    lines = text.splitlines(keepends=True)
    garbled = lines[:5] + [lines[5].replace(lines[5].split()[2], "nan")] + lines[6:]
    (folder / "band_on_s.txt").write_text("".join(garbled))
    assert_raises(blocks.read_band, folder, "on")
    (folder / "band_on_s.txt").write_text("".join(lines[:100]))
    assert_raises(blocks.read_band, folder, "on")
    (folder / "band_on_s.txt").unlink()
    assert_raises(blocks.read_band, folder, "on")
    (folder / "band_on_s.txt").write_text(text)
    blocks.read_band(folder, "on")
    (folder / "band_on_g.txt").write_text(text.replace("i(vs)", "i(vx)", 1).splitlines()[0] + "\n")
    assert_raises(blocks.read_band, folder, "on")
    assert_raises(blocks.read_band, folder, "off")


def case_missing_output():
    folder = run_case("model_rlc_sp.sp")
    assert_raises(blocks.read_complex, folder / "absent.txt", 4)


def case_truncated_mid_line():
    folder = run_case("model_rlc_sp.sp")
    text = (folder / "s.txt").read_text()
    cut = folder / "cut.txt"
    cut.write_text(text[:len(text)//2])
    assert_raises(blocks.read_complex, cut, 4)


def case_truncated_at_line():
    folder = run_case("model_rlc_sp.sp")
    lines = (folder / "s.txt").read_text().splitlines(keepends=True)
    short = folder / "short.txt"
    short.write_text("".join(lines[:200]))
    assert_raises(blocks.read_complex, short, 4)


def case_header_only():
    folder = run_case("model_rlc_sp.sp")
    lines = (folder / "s.txt").read_text().splitlines(keepends=True)
    header = folder / "header.txt"
    header.write_text(lines[0])
    assert_raises(blocks.read_complex, header, 4)
    empty = folder / "empty.txt"
    empty.write_text("")
    assert_raises(blocks.read_complex, empty, 4)


def case_headless():
    folder = run_case("model_rlc_sp.sp")
    lines = (folder / "s.txt").read_text().splitlines(keepends=True)
    headless = folder / "headless.txt"
    headless.write_text("".join(lines[1:]))
    assert_raises(blocks.read_complex, headless, 4)


def case_garbled_line():
    folder = run_case("model_rlc_sp.sp")
    lines = (folder / "s.txt").read_text().splitlines(keepends=True)
    lines[150] = lines[150].replace("e", "x", 1)
    garbled = folder / "garbled.txt"
    garbled.write_text("".join(lines))
    assert_raises(blocks.read_complex, garbled, 4)


def case_not_a_number():
    folder = run_case("model_rlc_sp.sp")
    lines = (folder / "s.txt").read_text().splitlines(keepends=True)
    fields = lines[90].split()
    fields[3] = "nan"
    lines[90] = " ".join(fields) + "\n"
    broken = folder / "nan.txt"
    broken.write_text("".join(lines))
    assert_raises(blocks.read_complex, broken, 4)


def case_wrong_column_count():
    folder = run_case("model_rlc_sp.sp")
    assert_raises(blocks.read_complex, folder / "s.txt", 3)


def case_wrong_grid():
    folder = run_case("model_rlc_sp.sp")
    assert_raises(blocks.read_complex, folder / "s.txt", 4, np.linspace(1e9, 5e9, 401) + 5e6)


def case_ngspice_error():
    assert_raises(run_case, "model_error.sp")


def case_log_timestep():
    folder = RUNS / "model_log"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "timestep.log"
    log.write_text("Doing analysis at TEMP = 27.000000\n\ntimestep too small; time = 1.2e-09, timestep = 1.25e-21\n")
    assert_raises(blocks.check_log, log)


def case_log_missing():
    assert_raises(blocks.check_log, RUNS / "model_log" / "absent.log")


def case_values():
    folder = RUNS / "model_values"
    folder.mkdir(parents=True, exist_ok=True)
    good = folder / "good.txt"
    good.write_text("gate_v = 5.7582955775e-01\ndrain_current_a = 6.3012127943e-03\n")
    values = blocks.read_values(good, ["gate_v", "drain_current_a"])
    if values != {"gate_v": 0.57582955775, "drain_current_a": 6.3012127943e-03}:
        raise AssertionError(f"read {values}")
    assert_raises(blocks.read_values, good, ["gate_v", "drain_v"])
    garbled = folder / "garbled.txt"
    garbled.write_text("gate_v = 5.75829x5775e-01\n")
    assert_raises(blocks.read_values, garbled, ["gate_v"])


def case_passives():
    passives = blocks.read_passives()
    expected = {"passives.cdc_f": 10e-12, "passives.lg_h": 8.0e-9, "passives.lg_q": 30.0, "passives.ls_h": 1e-9,
                "passives.ld_h": 6e-9, "passives.onchip_q": 10.0, "passives.q_frequency_hz": 2.65e9}
    for name, value in expected.items():
        if not math.isclose(passives[name], value, rel_tol=1e-9):
            raise AssertionError(f"{name} = {passives[name]}, expected {value}")


def case_passives_missing():
    folder = RUNS / "model_passives"
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("bench_networks.sp", "lna_blocks.sp", "inductors.sp"):
        shutil.copy(ROOT / "spice" / name, folder / name)
    text = (folder / "lna_blocks.sp").read_text()
    (folder / "lna_blocks.sp").write_text("\n".join(line for line in text.splitlines()
                                                  if not line.startswith("Xld")))
    assert_raises(blocks.read_passives, folder)


def case_spice_numbers():
    for text, value in (("10p", 10e-12), ("8.0n", 8e-9), ("1meg", 1e6), ("2.5", 2.5), ("3k", 3e3), ("4fF", 4e-15)):
        if not math.isclose(blocks.spice_number(text), value, rel_tol=1e-12):
            raise AssertionError(f"{text} read as {blocks.spice_number(text)}")
    assert_raises(blocks.spice_number, "{lg}")


def case_cell_current_both_orders():
    blocks.check_same_current(6.30e-3, 6.31e-3)
    blocks.check_same_current(6.31e-3, 6.30e-3)
    assert_raises(blocks.check_same_current, 7.11e-3, 6.30e-3)
    assert_raises(blocks.check_same_current, 6.30e-3, 7.11e-3)
    assert_raises(blocks.check_same_current, float("nan"), 6.30e-3)
    assert_raises(blocks.check_same_current, 6.30e-3, -6.30e-3)


CASES_RUN = [value for name, value in sorted(globals().items()) if name.startswith("case_")]


def main():
    passed = failed = 0
    for case in CASES_RUN:
        name = case.__name__[len("case_"):]
        try:
            case()
        except Exception:
            failed += 1
            print(f"FAIL {name}")
            traceback.print_exc(limit=2)
        else:
            passed += 1
            print(f"pass {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

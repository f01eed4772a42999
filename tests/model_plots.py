#!/usr/bin/env python3
import math
import os
import shutil
import struct
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
PLOTS = ROOT / "model" / "plots.py"
TOUCHSTONE = ROOT / "model" / "touchstone.py"
CORNERS = "tt,slow_hot,fast_cold"
PNG_FILES = ("lna_frequency.png", "lna_interferer.png", "lna_hbm.png", "lna_cw.png")
LARGEST_PNG_BYTES = 120 * 1024
TIMEOUT_SECONDS = 300

# the values typed into tests/cases/plots/touchstone/sparameters.txt: s11, s21, s12, s22
KNOWN_S = {
    2.60e9: (0.12 - 0.25j, 2.5 - 5.5j, 0.011 + 0.003j, -0.31 + 0.14j),
    2.65e9: (0.10 - 0.20j, 3.0 - 4.0j, 0.010 + 0.002j, -0.30 + 0.15j),
    2.70e9: (0.08 - 0.15j, 3.5 - 2.5j, 0.009 + 0.001j, -0.29 + 0.16j),
}
# the largest |S21| of the three points, 2.5 - 5.5j
KNOWN_S21_PEAK_DB = 20 * math.log10(abs(2.5 - 5.5j))

# tests/cases/plots/touchstone_spice: Cdc 5 pF and Lg 4 nH at Q 20 in series with port 1, and a
# supply fed through 2 nH and 0.5 ohm
SPICE_CASE = CASES / "touchstone_spice"
CDC_F, LG_H, LG_Q = 5e-12, 4e-9, 20.0


def run(script, *arguments):
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True,
                            text=True, timeout=TIMEOUT_SECONDS, cwd=ROOT)
    return result.returncode, result.stdout + result.stderr


def plots(work, model=None, corners=CORNERS):
    model = model or CASES / "model"
    return run(PLOTS, "--model", model, "--corners", corners, "--hbm", CASES / "hbm_pg" / "tt",
               "--cw", CASES / "cw" / "tt", "--out", work / "png")


def png_size(path):
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        return None
    return struct.unpack(">II", data[16:24])


def writes_every_png(work):
    code, log = plots(work)
    if code != 0:
        return False, f"exit {code}: {log.strip()}"
    notes = []
    for name in PNG_FILES:
        path = work / "png" / name
        if not path.is_file():
            return False, f"no {name}"
        size = png_size(path)
        if size is None:
            return False, f"{name} is no png"
        if path.stat().st_size > LARGEST_PNG_BYTES:
            return False, f"{name} is {path.stat().st_size // 1024} kB"
        if size != (700, 400):
            return False, f"{name} is {size[0]} by {size[1]} pixels"
        notes.append(f"{name} {path.stat().st_size // 1024} kB")
    return True, ", ".join(notes)


def blocker_points(work):
    code, log = run(PLOTS, "--model", CASES / "model", "--corners", CORNERS, "--blocker", CASES / "blocker.txt",
                    "--out", work / "png")
    if code != 0:
        return False, f"exit {code}: {log.strip()}"
    sys.path.insert(0, str(ROOT / "model"))
    import plots as drawing
    points = drawing.read_blocker(CASES / "blocker.txt")
    expected = {"tt": [(0.0, 0.74496), (20.0, -12.076)], "fast_cold": [(0.0, 1.5)]}
    if points != expected:
        return False, f"read {points}"
    return True, "three finished runs read, the stopped 30 dBm run left out, the plot written"


def blocker_broken(work, text, *words):
    path = work / "blocker.txt"
    if text is not None:
        path.write_text(text)
    code, log = run(PLOTS, "--model", CASES / "model", "--corners", CORNERS, "--blocker", path,
                    "--out", work / "png")
    ok, note = must_fail(code, log, *words)
    if ok and (work / "png" / "lna_interferer.png").exists():
        return False, "failed but drew the interferer plot"
    return ok, note


def copied_model(work):
    model = work / "model"
    shutil.copytree(CASES / "model", model)
    return model


def must_fail(code, log, *words):
    if code == 0:
        return False, "ran clean, but it must fail"
    missing = [word for word in words if word not in log]
    if missing:
        return False, f"failed without naming {', '.join(missing)}: {log.strip()}"
    return True, log.strip().splitlines()[-1]


def no_png_after(work, outcome):
    ok, note = outcome
    written = sorted(path.name for path in (work / "png").glob("*.png")) if (work / "png").is_dir() else []
    if ok and written:
        return False, f"failed but wrote {', '.join(written)}"
    return ok, note


def missing_file(work):
    model = copied_model(work)
    (model / "slow_hot" / "transistor_noise.csv").unlink()
    return no_png_after(work, must_fail(*plots(work, model), "transistor_noise.csv"))


def missing_column(work):
    model = copied_model(work)
    path = model / "fast_cold" / "model_sweep.csv"
    lines = path.read_text().splitlines()
    rows = [line.split(",") for line in lines]
    column = rows[0].index("model_nf_db")
    path.write_text("".join(",".join(row[:column] + row[column + 1:]) + "\n" for row in rows))
    return no_png_after(work, must_fail(*plots(work, model), "model_nf_db"))


def garbled_number(work):
    model = copied_model(work)
    path = model / "tt" / "interferer.csv"
    lines = path.read_text().splitlines()
    fields = lines[20].split(",")
    fields[6] = "18.4.1"
    lines[20] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return no_png_after(work, must_fail(*plots(work, model), "interferer.csv:21", "s21_db"))


def header_only(work):
    model = copied_model(work)
    path = model / "tt" / "model_sweep.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    return no_png_after(work, must_fail(*plots(work, model), "model_sweep.csv"))


def corner_without_run(work):
    return no_png_after(work, must_fail(*plots(work, corners=CORNERS + ",fast_hot"), "fast_hot"))


def garbled_wave(work):
    wave = work / "hbm"
    shutil.copytree(CASES / "hbm_pg" / "tt", wave)
    path = wave / "rfin_wave.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].split()[0]
    path.write_text("\n".join(lines) + "\n")
    code, log = run(PLOTS, "--hbm", wave, "--out", work / "png")
    return no_png_after(work, must_fail(code, log, "rfin_wave.txt:51"))


def wave_before_interferer(work):
    wave = work / "cw"
    shutil.copytree(CASES / "cw" / "tt", wave)
    path = wave / "rfin_wave.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:25]) + "\n")
    code, log = run(PLOTS, "--cw", wave, "--out", work / "png")
    return no_png_after(work, must_fail(code, log, "1500 to 1510 ns"))


def read_s2p(path):
    """Frequency in Hz against (s11, s21, s12, s22), read without scikit-rf."""
    scale = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
    multiplier, form, points = None, None, {}
    for line in path.read_text().splitlines():
        line = line.split("!")[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            words = line[1:].lower().split()
            multiplier, form = scale[words[0]], words[2]
            continue
        values = [float(word) for word in line.split()]
        pairs = [complex(values[index], values[index + 1]) for index in (1, 3, 5, 7)]
        points[values[0] * multiplier] = tuple(pairs)
    if form != "ri":
        raise ValueError(f"option line gives form {form}, expected ri")
    return points


def touchstone_known_values(work):
    folder = work / "run"
    shutil.copytree(CASES / "touchstone", folder)
    code, log = run(TOUCHSTONE, folder)
    if code != 0:
        return False, f"exit {code}: {log.strip()}"
    try:
        points = read_s2p(folder / "lna.s2p")
    except (OSError, ValueError, KeyError, IndexError) as error:
        return False, f"lna.s2p unreadable: {error}"
    if sorted(points) != sorted(KNOWN_S):
        return False, f"frequencies {sorted(points)}"
    for hertz, known in KNOWN_S.items():
        for name, got, want in zip(("s11", "s21", "s12", "s22"), points[hertz], known):
            if abs(got - want) > 1e-9:
                return False, f"{name} at {hertz / 1e9:g} GHz is {got}, expected {want}"

    printed = [line for line in log.splitlines() if line.startswith("s21_peak_db = ")]
    if len(printed) != 1:
        return False, f"no single s21_peak_db line in {log.strip()!r}"
    s21_peak_db = float(printed[0].split("=")[1])
    if abs(s21_peak_db - KNOWN_S21_PEAK_DB) > 1e-3:
        return False, f"s21_peak_db = {s21_peak_db}, expected {KNOWN_S21_PEAK_DB:.4f}"
    return True, f"four s-parameters back at three points, s21_peak_db = {s21_peak_db}"


def touchstone_broken(work, change, *words):
    folder = work / "run"
    shutil.copytree(CASES / "touchstone", folder)
    path = folder / "sparameters.txt"
    if change is None:
        path.unlink()
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(change(lines)) + "\n")
    ok, note = must_fail(*run(TOUCHSTONE, folder), *words)
    if ok and (folder / "lna.s2p").exists():
        return False, "failed but wrote lna.s2p"
    return ok, note


def series_ahead(frequency, s11, s21, s12, s22):
    """The typed network with Cdc and Lg in series at port 1, cascaded in ABCD form."""
    z = (1 / (2j * math.pi * frequency * CDC_F) + 2j * math.pi * frequency * LG_H
         + 2 * math.pi * 2.65e9 * LG_H / LG_Q)
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = 50 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * 50)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    a, b = a + z * c, b + z * d
    total = a + b / 50 + c * 50 + d
    return ((a + b / 50 - c * 50 - d) / total, 2 / total, 2 * (a * d - b * c) / total,
            (-a + b / 50 - c * 50 + d) / total)


def write_sweep(path, points):
    names = " ".join(f"{name} {name}" for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2"))
    lines = [f"frequency {names}"]
    for hertz, (s11, s21, s12, s22) in sorted(points.items()):
        values = [hertz] + [part for value in (s11, s21, s12, s22) for part in (value.real, value.imag)]
        lines.append(" ".join(f"{value:.15e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def touchstone_pins_known(work):
    folder = work / "run"
    folder.mkdir()
    board = {hertz: series_ahead(hertz, *known) for hertz, known in KNOWN_S.items()}
    write_sweep(folder / "sparameters.txt", board)
    code, log = run(TOUCHSTONE, folder, "--spice", SPICE_CASE)
    if code != 0:
        return False, f"exit {code}: {log.strip()}"
    for name, expected in (("lna.s2p", board), ("lna_pins.s2p", KNOWN_S)):
        points = read_s2p(folder / name)
        for hertz, known in expected.items():
            for label, got, want in zip(("s11", "s21", "s12", "s22"), points[hertz], known):
                if abs(got - want) > 1e-9:
                    return False, f"{name}: {label} at {hertz / 1e9:g} GHz is {got}, expected {want}"
    pins = (folder / "lna_pins.s2p").read_text()
    board_text = (folder / "lna.s2p").read_text()
    for text, words in ((pins, ("Port 1 is the RFIN pin", "Cdc (5 pF)", "Lg (4 nH, Q 20)", "de-embedded")),
                        (board_text, ("ahead of the off-chip Cdc (5 pF)", "Lg (4 nH, Q 20 at 2.65 GHz)")),
                        (pins + board_text, ("through 2 nH and 0.5 ohm", "Port 2 is the RFOUT pin"))):
        missing = [word for word in words if word not in text]
        if missing:
            return False, f"the comment lines do not say {', '.join(missing)}"
    printed = dict(line.split(" = ") for line in log.splitlines() if " = " in line)
    for name, value in (("pins_s21_db", 3.0 - 4.0j), ("pins_s11_db", 0.10 - 0.20j),
                        ("board_s21_db", board[2.65e9][1]), ("board_s11_db", board[2.65e9][0])):
        if name not in printed or abs(float(printed[name]) - 20 * math.log10(abs(value))) > 1e-3:
            return False, f"{name} = {printed.get(name)}, expected {20 * math.log10(abs(value)):.4f}"
    return True, f"typed network back through 5 pF and 4 nH, pins_s21_db = {printed['pins_s21_db']}"


# band runs of known straight lines in frequency (GHz): the lna's s21 is 10 + f in the low band and 20 + f
# in the specification's, s11 is -5 f and -6 f, nf is f / 2 and f / 4, and the model reads 0.25 dB above
BAND_LINES = {"_low": (10.0, -5.0, 0.5), "": (20.0, -6.0, 0.25)}


def band_runs(work, corners=("tt", "slow_hot")):
    model = work / "band"
    for corner in corners:
        folder = model / corner
        folder.mkdir(parents=True)
        for suffix, (s21, s11, nf) in BAND_LINES.items():
            sweep = ["frequency_hz,model_s21_db,model_s11_db,model_nf_db,transistor_s21_db,transistor_s11_db"]
            for k in range(401):
                ghz = 1.0 + 0.01 * k
                sweep.append(f"{ghz * 1e9:.6e},{s21 + ghz + 0.25:.6f},{s11 * ghz:.6f},{nf * ghz:.6f},"
                             f"{s21 + ghz:.6f},{s11 * ghz:.6f}")
            (folder / f"model_sweep{suffix}.csv").write_text("\n".join(sweep) + "\n")
            noise = ["frequency_hz,transistor_nf_db"] + [f"{(1.0 + 0.05 * k) * 1e9:.6e},{nf * (1.0 + 0.05 * k):.6f}"
                                                         for k in range(81)]
            (folder / f"transistor_noise{suffix}.csv").write_text("\n".join(noise) + "\n")
    return model


def band_plots(work, model, *extra):
    return run(PLOTS, "--band", model, "--corners", "tt,slow_hot", "--run", "typed runs", *extra, "--out", work / "png")


DATASHEET = "# Datasheet\n\nText before.\n\n{begin}\nold tables\n{end}\n\nText after.\n"


def band_tables_known(work):
    model = band_runs(work)
    datasheet = work / "datasheet.md"
    datasheet.write_text(DATASHEET.format(begin="<!-- band tables from model/plots.py: begin -->",
                                          end="<!-- band tables from model/plots.py: end -->"))
    code, log = band_plots(work, model, "--datasheet", datasheet)
    if code != 0:
        return False, f"exit {code}: {log.strip()}"
    text = datasheet.read_text()
    if "old tables" in text or not text.startswith("# Datasheet\n\nText before.") or not text.endswith("Text after.\n"):
        return False, f"the markers' surroundings changed or the old tables stayed: {text!r}"
    expected = (("S21 with low_band at VDD", "| slow_hot | 12.30 | 12.35 | 12.40 | 12.65 |"),
                ("S11 with low_band at VDD", "| tt | -11.50 | -11.75 | -12.00 | -13.25 |"),
                ("NF with low_band at VDD", "| tt | 1.15 | 1.18 | 1.20 | 1.32 |"),
                ("S21 with low_band at VSS", "| tt | 22.30 | 22.35 | 22.40 | 22.65 |"),
                ("S11 with low_band at VSS", "| tt | -13.80 | -14.10 | -14.40 | -15.90 |"),
                ("NF with low_band at VSS", "| tt | 0.57 | 0.59 | 0.60 | 0.66 |"),
                ("The model against", "| slow_hot | 12.60 | 12.35 | 0.25 |"))
    for heading, row in expected:
        section = text.split(heading, 1)[1].split("\n\n", 2)[1] if heading in text else ""
        if row not in section:
            return False, f"no {row!r} under {heading!r}: {section!r}"
    for name in ("lna_band_low.png", "lna_band_high.png"):
        path = work / "png" / name
        if not path.is_file() or png_size(path) != (700, 400) or path.stat().st_size > LARGEST_PNG_BYTES:
            return False, f"{name} missing or not a small 700 by 400 png"
    return True, "six tables and the model's low-band S21 read back at 2.30, 2.35, 2.40 and 2.65 GHz"


def band_broken(work, change, *words, datasheet_text=None):
    model = band_runs(work)
    change(model)
    extra = ()
    if datasheet_text is not None:
        datasheet = work / "datasheet.md"
        datasheet.write_text(datasheet_text)
        extra = ("--datasheet", datasheet)
    outcome = no_png_after(work, must_fail(*band_plots(work, model, *extra), *words))
    if outcome[0] and datasheet_text is not None and (work / "datasheet.md").read_text() != datasheet_text:
        return False, "failed but rewrote the datasheet"
    return outcome


def drop_low_noise(model):
    (model / "slow_hot" / "transistor_noise_low.csv").unlink()


def garble_low_sweep(model):
    path = model / "tt" / "model_sweep_low.csv"
    lines = path.read_text().splitlines()
    fields = lines[136].split(",")
    fields[4] = "1.2x6"
    lines[136] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")


def coarse_noise(model):
    path = model / "tt" / "transistor_noise.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[1::2]) + "\n")


# one sweep over both bands: s21 falls and s11 rises with frequency, so each point reads apart
BAND_S = {hertz: (0.05 + 0.1 * k - 0.1j, 4.0 - 0.4 * k + 1.0j, 0.01 + 0.0j, -0.3 + 0.1j)
          for k, hertz in enumerate((2.30e9, 2.35e9, 2.40e9, 2.65e9, 2.70e9))}


def touchstone_in_band(work, value):
    folder = work / "run"
    folder.mkdir()
    write_sweep(folder / "sparameters.txt", BAND_S)
    environment = dict(os.environ)
    environment.pop("SIGNOFF_LOW_BAND", None)
    if value is not None:
        environment["SIGNOFF_LOW_BAND"] = value
    result = subprocess.run([sys.executable, str(TOUCHSTONE), str(folder)], capture_output=True, text=True,
                            timeout=TIMEOUT_SECONDS, cwd=ROOT, env=environment)
    return folder, result.returncode, result.stdout + result.stderr


def touchstone_low_band(work):
    folder, code, log = touchstone_in_band(work, "1")
    if code != 0:
        return False, f"exit {code}: {log.strip()}"
    written = sorted(path.name for path in folder.glob("*.s2p"))
    if written != ["lna_low.s2p", "lna_pins_low.s2p"]:
        return False, f"wrote {written}"
    for name in written:
        text = (folder / name).read_text()
        if "low_band is tied to the VDD source" not in text or "(2.30 to 2.40 GHz)" not in text:
            return False, f"{name} does not state the low band"
    printed = dict(line.split(" = ") for line in log.splitlines() if " = " in line)
    for name, value in (("board_s21_low_db", BAND_S[2.35e9][1]), ("board_s11_low_db", BAND_S[2.35e9][0]),
                        ("board_s21_db", BAND_S[2.65e9][1])):
        if name not in printed or abs(float(printed[name]) - 20 * math.log10(abs(value))) > 1e-3:
            return False, f"{name} = {printed.get(name)}, expected {20 * math.log10(abs(value)):.4f}"
    return True, f"lna_low.s2p and lna_pins_low.s2p, board_s21_low_db = {printed['board_s21_low_db']}"


def touchstone_high_band(work):
    folder, code, log = touchstone_in_band(work, None)
    if code != 0:
        return False, f"exit {code}: {log.strip()}"
    written = sorted(path.name for path in folder.glob("*.s2p"))
    if written != ["lna.s2p", "lna_pins.s2p"]:
        return False, f"wrote {written}"
    if any("low_band is tied to VSS" not in (folder / name).read_text() for name in written):
        return False, "the files do not state the band of 2.6 to 2.69 GHz"
    if "low_db" in log:
        return False, f"printed low-band figures in the specification's band: {log.strip()}"
    return True, "lna.s2p and lna_pins.s2p with low_band at VSS from band_select.inc's default"


def touchstone_band_garbled(work, value):
    folder, code, log = touchstone_in_band(work, value)
    ok, note = must_fail(code, log, "low_band")
    written = [path.name for path in folder.glob("*.s2p")]
    if ok and written:
        return False, f"failed but wrote {', '.join(written)}"
    return ok, note


def touchstone_spice_broken(work, name, old, new, *words):
    spice = work / "spice"
    shutil.copytree(SPICE_CASE, spice)
    path = spice / name
    if old is None:
        path.unlink()
    else:
        path.write_text(path.read_text().replace(old, new))
    folder = work / "run"
    shutil.copytree(CASES / "touchstone", folder)
    ok, note = must_fail(*run(TOUCHSTONE, folder, "--spice", spice), *words)
    written = [path.name for path in folder.glob("*.s2p")]
    if ok and written:
        return False, f"failed but wrote {', '.join(written)}"
    return ok, note


def garble(lines):
    lines[2] = lines[2].replace("3.00000000e+00", "3.0000O000e+00")
    return lines


def drop_imaginary(lines):
    return [" ".join(line.split()[:-1]) for line in lines]


CASE_TABLE = (
    ("plots_written", writes_every_png),
    ("plots_missing_file", missing_file),
    ("plots_missing_column", missing_column),
    ("plots_garbled_number", garbled_number),
    ("plots_header_only", header_only),
    ("plots_corner_without_run", corner_without_run),
    ("plots_garbled_wave", garbled_wave),
    ("plots_wave_before_interferer", wave_before_interferer),
    ("plots_blocker_points", blocker_points),
    ("plots_blocker_missing", lambda work: blocker_broken(work, None, "no such file")),
    ("plots_blocker_garbled", lambda work: blocker_broken(
        work, "blocker tt blocker_dbm=0.0: rfin_op_v=0.57, probe_gain_db=0.7.4\n", "probe_gain_db")),
    ("plots_blocker_none_finished", lambda work: blocker_broken(
        work, "blocker tt blocker_dbm=20.0: ngspice: Timestep too small; time = 3.3e-08\n", "no blocker run")),
    ("band_tables_known", band_tables_known),
    ("band_noise_missing", lambda work: band_broken(work, drop_low_noise, "transistor_noise_low.csv")),
    ("band_sweep_garbled", lambda work: band_broken(work, garble_low_sweep, "model_sweep_low.csv")),
    ("band_frequency_off_grid", lambda work: band_broken(work, coarse_noise, "2.35 GHz is not a point")),
    ("band_datasheet_without_markers", lambda work: band_broken(work, lambda model: None, "markers",
                                                               datasheet_text="# Datasheet\n\nNo tables.\n")),
    ("touchstone_known_values", touchstone_known_values),
    ("touchstone_missing_file", lambda work: touchstone_broken(work, None, "sparameters.txt")),
    ("touchstone_garbled_number", lambda work: touchstone_broken(work, garble, "sparameters.txt:3")),
    ("touchstone_short_header", lambda work: touchstone_broken(work, drop_imaginary, "header")),
    ("touchstone_pins_known", touchstone_pins_known),
    ("touchstone_low_band", touchstone_low_band),
    ("touchstone_high_band", touchstone_high_band),
    ("touchstone_band_two", lambda work: touchstone_band_garbled(work, "2")),
    ("touchstone_band_garbled", lambda work: touchstone_band_garbled(work, "on")),
    ("touchstone_no_inductors", lambda work: touchstone_spice_broken(work, "inductors.sp", None, None,
                                                                      "inductors.sp")),
    ("touchstone_lg_without_q", lambda work: touchstone_spice_broken(
        work, "inductors.sp", "{2*3.14159265*2.65e9*l/20}", "4.44", "inductor_q20")),
    ("touchstone_garbled_cdc", lambda work: touchstone_spice_broken(
        work, "bench_networks.sp", "lg_in 5p", "lg_in p5", "p5")),
)


def main():
    failed = 0
    for name, check in CASE_TABLE:
        with tempfile.TemporaryDirectory(prefix=f"{name}_") as folder:
            try:
                ok, note = check(Path(folder))
            except Exception as error:
                ok, note = False, f"{type(error).__name__}: {error}"
        failed += not ok
        print(f"{'pass ' if ok else 'FAIL '} {name}: {note}")
    print(f"{len(CASE_TABLE) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

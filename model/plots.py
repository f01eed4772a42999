import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COLORS = {"tt": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:cyan", "fast_hot": "tab:orange"}
BAND_HZ = (2.6e9, 2.69e9)
CENTRE_HZ = 2.65e9
LOW_BAND_HZ = (2.30e9, 2.40e9)
TABLE_HZ = (2.30e9, 2.35e9, 2.40e9, 2.65e9)
LOW_FIGURE_HZ = 2.35e9
BAND_VIEW_HZ = (2.0e9, 3.0e9)
STATES = (("high", "", "low_band at VSS"), ("low", "_low", "low_band at VDD"))
TABLE_BEGIN = "<!-- band tables from model/plots.py: begin -->"
TABLE_END = "<!-- band tables from model/plots.py: end -->"
# interferer_start of the cw deck
INTERFERER_START_NS = 1500.0

SWEEP_COLUMNS = ("frequency_hz", "model_s21_db", "model_s11_db", "model_nf_db", "transistor_s21_db", "transistor_s11_db")
NOISE_COLUMNS = ("frequency_hz", "transistor_nf_db")
INTERFERER_COLUMNS = ("level_dbm", "rfin_peak_v", "rfin_trough_v", "s21_db", "nf_db")
WAVE_COLUMNS = ("time", "v(rfin)")

FIGURE_INCHES = (7.0, 4.0)
DPI = 100


class InputError(Exception):
    pass


def read_csv(path, columns):
    """The named columns of a csv file as float arrays, each row complete and finite, the first column rising."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise InputError(f"{path}: empty")

    header = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    indices = [header.index(name) for name in columns]

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not any(cell.strip() for cell in row):
            continue
        if len(row) != len(header):
            raise InputError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        values.append([to_float(row[index], path, number, header[index]) for index in indices])
    return checked_table(np.array(values).reshape(-1, len(columns)), columns, path)


def read_wave(path):
    """Time and v(rfin) from ngspice's wrdata with wr_vecnames and wr_singlescale."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    if tuple(lines[0]) != WAVE_COLUMNS:
        raise InputError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(WAVE_COLUMNS)!r}")

    values = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(WAVE_COLUMNS):
            raise InputError(f"{path}:{number}: {len(words)} fields, expected {len(WAVE_COLUMNS)}")
        values.append([to_float(word, path, number, name) for word, name in zip(words, WAVE_COLUMNS)])
    return checked_table(np.array(values).reshape(-1, len(WAVE_COLUMNS)), WAVE_COLUMNS, path)


def to_float(text, path, number, column):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{number}: {column} is {text.strip()!r}, not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}:{number}: {column} is {text.strip()!r}")
    return value


def checked_table(table, columns, path):
    if len(table) < 2:
        raise InputError(f"{path}: {len(table)} data rows, too few to draw")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise InputError(f"{path}: {columns[0]} does not rise from row to row")
    return {name: table[:, index] for index, name in enumerate(columns)}


def corner_folders(model_folder, corners):
    folders = {corner: model_folder / corner for corner in corners}
    absent = [corner for corner, folder in folders.items() if not folder.is_dir()]
    if absent:
        raise InputError(f"{model_folder}: no run for corner {', '.join(absent)}")
    return folders


def covers(data, column, low, high, path):
    if data[column][0] > low or data[column][-1] < high:
        raise InputError(f"{path}: {column} runs from {data[column][0]:g} to {data[column][-1]:g}, not over {low:g} to {high:g}")


def read_model_runs(model_folder, corners):
    runs = {}
    for corner, folder in corner_folders(model_folder, corners).items():
        sweep = read_csv(folder / "model_sweep.csv", SWEEP_COLUMNS)
        noise = read_csv(folder / "transistor_noise.csv", NOISE_COLUMNS)
        interferer = read_csv(folder / "interferer.csv", INTERFERER_COLUMNS)
        covers(sweep, "frequency_hz", *BAND_HZ, folder / "model_sweep.csv")
        covers(noise, "frequency_hz", *BAND_HZ, folder / "transistor_noise.csv")
        runs[corner] = {"sweep": sweep, "noise": noise, "interferer": interferer}
    return runs


def read_band_runs(model_folder, corners):
    """Both states of the model bench at each corner: the model's and the lna's sweeps and the lna's noise."""
    runs = {}
    for corner, folder in corner_folders(model_folder, corners).items():
        runs[corner] = {}
        for state, suffix, _ in STATES:
            sweep = read_csv(folder / f"model_sweep{suffix}.csv", SWEEP_COLUMNS)
            noise = read_csv(folder / f"transistor_noise{suffix}.csv", NOISE_COLUMNS)
            for data, name in ((sweep, f"model_sweep{suffix}.csv"), (noise, f"transistor_noise{suffix}.csv")):
                covers(data, "frequency_hz", LOW_BAND_HZ[0], BAND_HZ[1], folder / name)
            runs[corner][state] = {"sweep": sweep, "noise": noise}
    return runs


def on_grid(data, column, frequency_hz, path):
    index = int(np.argmin(np.abs(data["frequency_hz"] - frequency_hz)))
    if abs(data["frequency_hz"][index] - frequency_hz) > 1.0:
        raise InputError(f"{path}: {frequency_hz / 1e9:g} GHz is not a point of the sweep")
    return float(data[column][index])


def band_figures(runs):
    """{state: {corner: {frequency: (s21, s11, nf)}}} of the lna, and the model's S21 at 2.35 GHz in the low band."""
    figures = {state: {} for state, _, _ in STATES}
    model_low = {}
    for corner, states in runs.items():
        for state, run in states.items():
            figures[state][corner] = {
                frequency: (on_grid(run["sweep"], "transistor_s21_db", frequency, corner),
                            on_grid(run["sweep"], "transistor_s11_db", frequency, corner),
                            on_grid(run["noise"], "transistor_nf_db", frequency, corner))
                for frequency in TABLE_HZ}
        model_low[corner] = on_grid(states["low"]["sweep"], "model_s21_db", LOW_FIGURE_HZ, corner)
    return figures, model_low


def band_tables(runs, source):
    """The datasheet's band tables in markdown."""
    figures, model_low = band_figures(runs)
    heading = "| Corner | " + " | ".join(f"{frequency / 1e9:.2f} GHz" for frequency in TABLE_HZ) + " |"
    rule = "|---|" + "---|" * len(TABLE_HZ)
    lines = [f"{source}.", ""]
    for state, _, words in STATES:
        for index, (quantity, unit) in enumerate((("S21", "dB"), ("S11", "dB"), ("NF", "dB"))):
            lines += [f"{quantity} with {words} ({unit}):", "", heading, rule]
            for corner, values in figures[state].items():
                lines.append(f"| {corner} | " + " | ".join(f"{values[frequency][index]:.2f}" for frequency in TABLE_HZ) + " |")
            lines.append("")
    lines += [f"The model against the same runs at {LOW_FIGURE_HZ / 1e9:.2f} GHz with low_band at VDD:", "",
              "| Corner | Model S21 (dB) | Transistor S21 (dB) | Difference (dB) |", "|---|---|---|---|"]
    for corner, model in model_low.items():
        transistor = figures["low"][corner][LOW_FIGURE_HZ][0]
        lines.append(f"| {corner} | {model:.2f} | {transistor:.2f} | {abs(model - transistor):.2f} |")
    return "\n".join(lines) + "\n"


def replace_tables(path, tables):
    """The datasheet with the text between the two band table markers replaced."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    text = path.read_text()
    if text.count(TABLE_BEGIN) != 1 or text.count(TABLE_END) != 1 or text.index(TABLE_BEGIN) > text.index(TABLE_END):
        raise InputError(f"{path}: no single pair of band table markers")
    head, rest = text.split(TABLE_BEGIN)
    _, tail = rest.split(TABLE_END)
    return head + TABLE_BEGIN + "\n" + tables + TABLE_END + tail


def read_blocker(path):
    """{corner: [(level_dbm, probe_gain_db), ...]} from signoff sim's printed lines of the blocker bench."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    points = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split(None, 3)
        if len(words) < 4 or words[0] != "blocker" or not words[2].startswith("blocker_dbm="):
            continue
        level = to_float(words[2].split("=", 1)[1].rstrip(":"), path, number, "blocker_dbm")
        figures = dict(pair.split("=", 1) for pair in words[3].split(", ") if "=" in pair)
        if "probe_gain_db" not in figures:
            continue
        gain = to_float(figures["probe_gain_db"], path, number, "probe_gain_db")
        points.setdefault(words[1], []).append((level, gain))
    if not points:
        raise InputError(f"{path}: no blocker run printed a probe gain")
    return {corner: sorted(values) for corner, values in points.items()}


def corner_color(corner, index):
    return COLORS.get(corner, f"C{index % 10}")


def new_figure(panels):
    figure, axes = plt.subplots(1, panels, figsize=FIGURE_INCHES, dpi=DPI)
    for axis in np.atleast_1d(axes):
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3, alpha=0.6)
    return figure, np.atleast_1d(axes)


def label(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def corner_legend(figure, corners, styles):
    handles = [plt.Line2D([], [], color=corner_color(corner, index), linewidth=1.2) for index, corner in enumerate(corners)]
    names = list(corners)
    for style, text in styles:
        handles.append(plt.Line2D([], [], color="grey", linestyle=style, linewidth=1.2))
        names.append(text)
    figure.legend(handles, names, loc="lower center", ncol=len(names), fontsize=7, frameon=False)


def plot_frequency(runs, path):
    figure, axes = new_figure(3)
    panels = (
        ("S21 (dB)", "transistor_s21_db", "model_s21_db"),
        ("S11 (dB)", "transistor_s11_db", "model_s11_db"),
        ("NF (dB)", None, "model_nf_db"),
    )

    for index, (corner, run) in enumerate(runs.items()):
        color = corner_color(corner, index)
        sweep_ghz = run["sweep"]["frequency_hz"] / 1e9
        for axis, (_, transistor, model) in zip(axes, panels):
            if transistor is None:
                axis.plot(run["noise"]["frequency_hz"] / 1e9, run["noise"]["transistor_nf_db"], color=color, linewidth=1)
            else:
                axis.plot(sweep_ghz, run["sweep"][transistor], color=color, linewidth=1)
            axis.plot(sweep_ghz, run["sweep"][model], color=color, linewidth=1, linestyle="--")

    for axis, (ylabel, _, _) in zip(axes, panels):
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="tab:green", alpha=0.2, linewidth=0)
        axis.axvline(CENTRE_HZ / 1e9, color="tab:green", linewidth=0.6)
        label(axis, "frequency (GHz)", ylabel)
    axes[0].set_title("S21", fontsize=8)
    axes[1].set_title("S11", fontsize=8)
    axes[2].set_title("noise figure", fontsize=8)

    figure.suptitle("LNA against frequency: extracted core in ngspice and the model\n"
                    "band 2.6 to 2.69 GHz shaded, 2.65 GHz marked", fontsize=9)
    corner_legend(figure, runs, (("-", "extracted core, ngspice"), ("--", "model")))
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def plot_band(runs, state, path, run_name):
    figure, axes = new_figure(3)
    panels = (("S21 (dB)", "transistor_s21_db", "model_s21_db", "S21"),
              ("S11 (dB)", "transistor_s11_db", "model_s11_db", "S11"),
              ("NF (dB)", None, "model_nf_db", "noise figure"))
    view = (BAND_VIEW_HZ[0] / 1e9, BAND_VIEW_HZ[1] / 1e9)

    for index, (corner, states) in enumerate(runs.items()):
        run = states[state]
        color = corner_color(corner, index)
        sweep_ghz = run["sweep"]["frequency_hz"] / 1e9
        inside = (sweep_ghz >= view[0]) & (sweep_ghz <= view[1])
        for axis, (_, transistor, model, _) in zip(axes, panels):
            if transistor is None:
                noise_ghz = run["noise"]["frequency_hz"] / 1e9
                noise_inside = (noise_ghz >= view[0]) & (noise_ghz <= view[1])
                axis.plot(noise_ghz[noise_inside], run["noise"]["transistor_nf_db"][noise_inside], color=color, linewidth=1)
            else:
                axis.plot(sweep_ghz[inside], run["sweep"][transistor][inside], color=color, linewidth=1)
            axis.plot(sweep_ghz[inside], run["sweep"][model][inside], color=color, linewidth=1, linestyle="--")

    selected = LOW_BAND_HZ if state == "low" else BAND_HZ
    for axis, (ylabel, _, _, title) in zip(axes, panels):
        for band in (LOW_BAND_HZ, BAND_HZ):
            axis.axvspan(band[0] / 1e9, band[1] / 1e9, color="tab:green", alpha=0.25 if band == selected else 0.08,
                         linewidth=0)
        axis.set_xlim(*view)
        label(axis, "frequency (GHz)", ylabel)
        axis.set_title(title, fontsize=8)

    words = dict((name, text) for name, _, text in STATES)[state]
    figure.suptitle(f"LNA with {words}: extracted macro (solid), model (dashed)\n"
                    f"{run_name}, selected band darker", fontsize=8)
    corner_legend(figure, runs, (("-", "extracted"), ("--", "model")))
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def plot_interferer(runs, path, blocker=None):
    figure, axes = new_figure(3)
    panels = (("s21_db", "gain at 2.65 GHz (dB)", "gain"),
              ("nf_db", "NF at 2.65 GHz (dB)", "noise figure"),
              ("rfin_peak_v", "RFIN's peaks (V)", "RFIN's highest and lowest"))

    for index, (corner, run) in enumerate(runs.items()):
        interferer = run["interferer"]
        for axis, (column, _, _) in zip(axes, panels):
            axis.plot(interferer["level_dbm"], interferer[column], color=corner_color(corner, index), linewidth=1, marker=".", markersize=2)
        axes[2].plot(interferer["level_dbm"], interferer["rfin_trough_v"], color=corner_color(corner, index),
                     linewidth=1, marker=".", markersize=2)

    for index, (corner, points) in enumerate((blocker or {}).items()):
        level, gain = zip(*points)
        axes[0].plot(level, gain, color=corner_color(corner, index), linestyle="none", marker="x", markersize=6)

    for axis, (_, ylabel, title) in zip(axes, panels):
        label(axis, "interferer at 2.5 GHz (dBm)", ylabel)
        axis.set_title(title, fontsize=8)

    source = "the model (lines) and the transistor blocker bench (crosses)" if blocker else "the model"
    figure.suptitle(f"LNA under a CW interferer at 2.5 GHz: {source}", fontsize=9)
    corner_legend(figure, runs, ())
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def plot_wave(wave, path, title, windows_ns):
    figure, axes = new_figure(len(windows_ns))
    time_ns = wave["time"] * 1e9
    for axis, (name, start, stop) in zip(axes, windows_ns):
        inside = (time_ns >= start) & (time_ns <= stop)
        axis.plot(time_ns[inside], wave["v(rfin)"][inside], color="tab:blue", linewidth=0.6)
        axis.set_xlim(start, stop)
        label(axis, "time (ns)", "V(RFIN) (V)")
        axis.set_title(name, fontsize=8)

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    save(figure, path)


def wave_windows(wave, path, early_ns, start_ns=0.0):
    """The first early_ns from start_ns, and the whole record."""
    time_ns = wave["time"] * 1e9
    stop_ns = start_ns + early_ns
    if np.count_nonzero((time_ns >= start_ns) & (time_ns <= stop_ns)) < 2:
        raise InputError(f"{path}: no waveform from {start_ns:g} to {stop_ns:g} ns")
    return ((f"{start_ns:g} to {stop_ns:g} ns", start_ns, stop_ns), ("whole run", min(0.0, time_ns[0]), time_ns[-1]))


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from run folders.")
    parser.add_argument("--model", type=Path, help="the model bench's folder with a run folder for each corner")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners that must each have a model run")
    parser.add_argument("--hbm", type=Path, help="an hbm_pg run folder")
    parser.add_argument("--cw", type=Path, help="a cw run folder")
    parser.add_argument("--blocker", type=Path, help="what signoff sim printed for the blocker bench (make blocker)")
    parser.add_argument("--band", type=Path, help="the model bench's folder, drawn in both states of low_band")
    parser.add_argument("--run", default="", help="the runs' name for the band plots and tables, such as their commit")
    parser.add_argument("--datasheet", type=Path, help="a datasheet whose band tables are rewritten from --band")
    parser.add_argument("--out", type=Path, required=True, help="folder for the png files")
    options = parser.parse_args(arguments)
    if not (options.model or options.hbm or options.cw or options.band):
        parser.error("name at least one of --model, --band, --hbm and --cw")
    if options.datasheet and not options.band:
        parser.error("--datasheet takes its tables from --band")
    if options.band and not options.run:
        parser.error("--band needs --run to name its runs")
    if options.blocker and not options.model:
        parser.error("--blocker is drawn over the model's interferer curve, which needs --model")
    corners = [corner for corner in options.corners.split(",") if corner]
    if options.model and not corners:
        parser.error("--corners names no corner")

    # every input is read before anything is drawn, so a bad file leaves no partial set
    try:
        runs = read_model_runs(options.model, corners) if options.model else None
        band = read_band_runs(options.band, corners) if options.band else None
        if band is not None:
            source = (f"Written by `model/plots.py` from the model bench's runs in `{options.band}` ({options.run}), "
                      "on the extracted macro, the band switch drawn and folded")
            tables = band_tables(band, source)
            datasheet = replace_tables(options.datasheet, tables) if options.datasheet else None
        blocker = read_blocker(options.blocker) if options.blocker else None
        if options.hbm:
            hbm = read_wave(options.hbm / "rfin_wave.txt")
            hbm_windows = wave_windows(hbm, options.hbm / "rfin_wave.txt", 40.0)
        if options.cw:
            cw = read_wave(options.cw / "rfin_wave.txt")
            cw_windows = wave_windows(cw, options.cw / "rfin_wave.txt", 10.0, INTERFERER_START_NS)
        options.out.mkdir(parents=True, exist_ok=True)

        if runs is not None:
            plot_frequency(runs, options.out / "lna_frequency.png")
            plot_interferer(runs, options.out / "lna_interferer.png", blocker)
        if band is not None:
            for state, _, _ in STATES:
                plot_band(band, state, options.out / f"lna_band_{state}.png", options.run)
            if datasheet is not None:
                options.datasheet.write_text(datasheet)
                print(f"wrote the band tables in {options.datasheet}")
            else:
                print(tables, end="")
        if options.hbm:
            plot_wave(hbm, options.out / "lna_hbm.png",
                      f"RFIN during a 2 kV HBM discharge, RFIN positive to VSS (PG), {options.hbm.name}: extracted core in ngspice",
                      hbm_windows)
        if options.cw:
            plot_wave(cw, options.out / "lna_cw.png",
                      f"RFIN under a 30 dBm CW interferer at 2.5 GHz from 1.5 us, {options.cw.name}: extracted core in ngspice",
                      cw_windows)
    except InputError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

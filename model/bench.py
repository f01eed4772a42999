#!/usr/bin/env python3
import csv
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import amplifier
import blocks

# 50 MHz steps, so that 2.30, 2.35, 2.40 and 2.65 GHz lie on the grid
NOISE_POINTS = 81
NOISE_BENCH = blocks.ROOT / "benches" / "noise.sp"


def figure_error_db(model_db, transistor_db, figure):
    """Magnitude of the model's error against the transistors, in dB."""
    for name, value in (("model", model_db), ("transistor", transistor_db)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} {figure} is not a finite number: {value!r}")
    return abs(model_db - transistor_db)


def s21_error_db(model_db, transistor_db):
    return figure_error_db(model_db, transistor_db, "S21")


def s21_low_error_db(model_db, transistor_db):
    return figure_error_db(model_db, transistor_db, "S21 in the low band")


def nf_error_db(model_db, transistor_db):
    return figure_error_db(model_db, transistor_db, "NF")


def noise_bench_deck(path=NOISE_BENCH):
    """The noise bench's deck without its title and .end, writing its nf_db to transistor_nf.txt."""
    path = Path(path)
    if not path.is_file():
        raise blocks.MeasurementError(f"{path}: missing")
    lines = path.read_text().rstrip().splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise blocks.MeasurementError(f"{path}: no .end on its last line")
    body = "\n".join(lines[1:-1])
    if "noise_figure.inc" not in body:
        raise blocks.MeasurementError(f"{path}: does not include the noise figure method")
    return (body.replace("$ROOT", str(blocks.ROOT))
            + "\n.control\nprint nf_db > transistor_nf.txt\n.endc\n")


def transistor_nf_db(folder, header, netlist):
    """NF at 2.65 GHz from the noise bench's own deck on the same netlist and corner."""
    runs = blocks.Runs(folder, header, netlist)
    runs.run("noise_bench", "noise figure of the lna at 2.65 GHz, as the noise bench",
             noise_bench_deck(), ("transistor_nf.txt",))
    return blocks.read_values(runs.path("transistor_nf.txt"), ["nf_db"])["nf_db"]


def transistor_noise_deck(low_band=False, suffix=""):
    return f"""
* the lna flat as in the transistor run; source and load are noiseless, and the source's
* share is added at exactly 290 K
Vsupply supply 0 {{vdd}}
Xfeed supply vdd supply_feed
Vground vss 0 0
{blocks.band_select(low_band)}
Iref 0 iref {blocks.IREF_A}
Venable enable 0 {{vdd}}
Renable enable en 1k
Vport port 0 dc 0 ac 1
Rsource port source {blocks.PORT_OHM} noisy=0
Xinput source rfin input_network
Rload rfout 0 {blocks.PORT_OHM} noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rfout) vport lin {NOISE_POINTS} {blocks.FREQUENCY_START_HZ:.6e} {blocks.FREQUENCY_STOP_HZ:.6e}
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*{blocks.PORT_OHM}))
wrdata transistor_noise{suffix}.txt nf_db
.endc
"""


def transistor_noise(folder, header, netlist, low_band=False):
    runs = blocks.Runs(folder, header, netlist)
    suffix = "_low" if low_band else ""
    title = "noise figure of the lna against frequency" + (" with low_band at vdd" if low_band else "")
    runs.run(f"transistor_noise{suffix}", title, transistor_noise_deck(low_band, suffix),
             (f"transistor_noise{suffix}.txt",),
             ("wiring.sp", "lna_core_blocks.sp", "lna_blocks.sp", "bench_networks.sp"))
    table = blocks.read_table(runs.path(f"transistor_noise{suffix}.txt"), 2)
    expected = np.linspace(blocks.FREQUENCY_START_HZ, blocks.FREQUENCY_STOP_HZ, NOISE_POINTS)
    blocks.check_grid(table[:, 0], expected)
    return table


def noise_at(table, frequency_hz):
    return float(table[blocks.index_at(table[:, 0], frequency_hz), 1])


def write_sweep(path, frequency, network, model_nf, transistor):
    write_csv(path, ["frequency_hz", "model_s21_db", "model_s11_db", "model_nf_db",
                     "transistor_s21_db", "transistor_s11_db"],
              zip(frequency, network.s_db[:, 1, 0], network.s_db[:, 0, 0], model_nf,
                  20 * np.log10(np.abs(transistor[:, 1, 0])), 20 * np.log10(np.abs(transistor[:, 0, 0]))))


def write_csv(path, header, rows):
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    unknown = [argument for argument in arguments if argument != "--interferer"]
    if unknown:
        print(f"model: unknown argument {' '.join(unknown)}; the one option is --interferer", file=sys.stderr)
        return 2
    sweep = "--interferer" in arguments
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = None
    try:
        parameters = blocks.environment_parameters(
            blocker_levels_dbm=blocks.BLOCKER_LEVELS_DBM if sweep else ())
        (folder / "parameters.json").write_text(json.dumps(parameters))
        noise = transistor_noise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        noise_low = transistor_noise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     low_band=True)
        transistor_nf = transistor_nf_db(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

        frequency = np.asarray(parameters["frequency_hz"])
        network = amplifier.s_parameters(parameters, frequency)
        model_nf = amplifier.noise_figure_db(parameters, frequency)
        transistor = (np.asarray(parameters["transistor.s_real"])
                      + 1j * np.asarray(parameters["transistor.s_imag"]))
        write_sweep(folder / "model_sweep.csv", frequency, network, model_nf, transistor)
        write_csv(folder / "transistor_noise.csv", ["frequency_hz", "transistor_nf_db"], noise)

        # low band
        low = amplifier.band_state(parameters, low_band=True)
        network_low = amplifier.s_parameters(low, frequency)
        transistor_low = (np.asarray(parameters["transistor_low.s_real"])
                          + 1j * np.asarray(parameters["transistor_low.s_imag"]))
        write_sweep(folder / "model_sweep_low.csv", frequency, network_low,
                    amplifier.noise_figure_db(low, frequency), transistor_low)
        write_csv(folder / "transistor_noise_low.csv", ["frequency_hz", "transistor_nf_db"], noise_low)
        model_low = amplifier.figures(low, amplifier.LOW_BAND_HZ)
        match_low = amplifier.input_match(low)
        band_on = amplifier.band_branch(low, amplifier.LOW_BAND_HZ)
        band_off = amplifier.band_branch(amplifier.band_state(parameters, low_band=False), amplifier.CENTRE_HZ)
        low_error = s21_low_error_db(float(model_low["s21_db"]), float(parameters["transistor_low.s21_db"]))

        # the blocker sweep runs with --interferer alone (make interferer and make plots); no row
        # rests on it, so a level at which the stage's solve does not converge leaves the sweep out
        # and says so, and interferer.csv is not written, which make interferer records as a failed corner
        if sweep:
            try:
                rows = amplifier.interferer(parameters)
            except RuntimeError as problem:
                print(f"model: the blocker sweep stopped: {problem}", file=sys.stderr)
        if rows is not None:
            write_csv(folder / "interferer.csv",
                      ["level_dbm", "rfin_peak_v", "rfin_bias_v", "rfin_amplitude_v", "protection_conductance_ms",
                       "protection_mean_ua", "gm_ratio", "drain_amplitude_v", "outside_table", "protection_extrapolated",
                       "s21_db", "s11_db", "nf_db", "rfin_trough_v"],
                      ([row["level_dbm"], row["peak_v"], row["offset_v"], row["amplitude_v"], row["g1_s"] * 1e3,
                        row["protection_mean_a"] * 1e6, row["gm_ratio"], row["drain_amplitude_v"], row["outside_table"],
                        float(row["protection_extrapolated"]), row["s21_db"], row["s11_db"], row["nf_db"],
                        row["trough_v"]]
                       for row in rows))
            worst = amplifier.interferer_worst(rows)
            at_30 = next(row for row in rows if row["level_dbm"] == 30)
            at_0 = next(row for row in rows if row["level_dbm"] == 0)
            at_20 = next(row for row in rows if row["level_dbm"] == 20)

        model = amplifier.figures(parameters)
        stage = amplifier.stage_parameters(parameters)
        match = amplifier.input_match(parameters)
        error = s21_error_db(float(model["s21_db"]), float(parameters["transistor.s21_db"]))
        noise_error = nf_error_db(float(model["nf_db"]), transistor_nf)
    except (blocks.MeasurementError, OSError, ValueError, KeyError, RuntimeError, StopIteration) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1

    printed = {
        "s21_err_db": error,
        "model_s21_db": model["s21_db"],
        "model_nf_db": model["nf_db"],
        "transistor_nf_db": transistor_nf,
        "nf_error_db": noise_error,
        "model_s11_db": model["s11_db"],
        "transistor_s21_db": parameters["transistor.s21_db"],
        "transistor_s11_db": parameters["transistor.s11_db"],
        "input_real_ohm": match["rs_ohm"],
        "input_resonance_ghz": match["f0_hz"] / 1e9,
        "gm_ms": stage.gm_s * 1e3,
        "cgs_ff": stage.cgs_f * 1e15,
        "gate_ground_cap_ff": stage.cgx_f * 1e15,
        "source_cap_ff": stage.cs_f * 1e15,
        "gmb_ms": stage.gmb_s * 1e3,
        "cout_ff": stage.cout_f * 1e15,
        "drain_cap_ff": stage.cd_f * 1e15,
        "gamma": stage.gamma,
        "protection_cap_ff": (match["ctotal_f"] - stage.cgx_f - match["band_ground_f"]) * 1e15,
        "input_shunt_cap_ff": match["ctotal_f"] * 1e15,
        "clamp_delay_ns": parameters["clamp.delay_s"] * 1e9,
        "s21_low_err_db": low_error,
        "model_s21_low_db": model_low["s21_db"],
        "transistor_s21_low_db": parameters["transistor_low.s21_db"],
        "model_s11_low_db": model_low["s11_db"],
        "transistor_s11_low_db": parameters["transistor_low.s11_db"],
        "model_nf_low_db": model_low["nf_db"],
        "transistor_nf_low_db": noise_at(noise_low, amplifier.LOW_BAND_HZ),
        "input_resonance_low_ghz": match_low["f0_hz"] / 1e9,
        "band_off_cap_ff": band_off["branch_f"] * 1e15,
        "band_on_cap_ff": band_on["branch_f"] * 1e15,
        "band_on_ohm": (1 / band_on["branch_s"]).real,
    }
    if rows is not None:
        printed.update({
            "interferer_peak_v": at_30["peak_v"],
            "interferer_trough_v": at_30["trough_v"],
            "interferer_s21_db": at_30["s21_db"],
            "interferer_nf_db": at_30["nf_db"],
            "interferer_least_s21_db": worst["s21_least_db"],
            "blocker_0dbm_gain_db": at_0["s21_db"],
            "blocker_0dbm_rfin_mean_v": at_0["offset_v"],
            "blocker_20dbm_gain_db": at_20["s21_db"],
            "blocker_20dbm_rfin_mean_v": at_20["offset_v"],
        })
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

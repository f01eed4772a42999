#!/usr/bin/env python3
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import amplifier
import blocks

BENCH_FILE = "blocker.txt"
BENCH_NAMES = ("blocker_dbm", "probe_dbm", "probe_gain_db", "rfin_mean_v", "rfin_op_v", "supply_mean_ma")
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")

# the model's probe gain is a small-signal figure, so the bench's probe must sit well below
PROBE_BELOW_DB = 20.0


def read_bench(folder):
    """The transistor bench's figures from blocker.txt in its run folder."""
    values = blocks.read_values(Path(folder) / BENCH_FILE, BENCH_NAMES)
    if values["probe_dbm"] > values["blocker_dbm"] - PROBE_BELOW_DB:
        raise blocks.MeasurementError(f"the probe at {values['probe_dbm']:g} dBm is not {PROBE_BELOW_DB:g} dB "
                                      f"below the blocker at {values['blocker_dbm']:g} dBm")
    return values


def deck_header(folder, target):
    """The corner's model set-up from the deck that signoff ran, for a post with no header file.

    A post of a plain deck finds no header.spice in its run folder, so the lines that come before
    the deck's own `.include cells.spice` in run.sp are taken instead.
    """
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise blocks.MeasurementError(f"{deck}: missing, and no header file either")
    lines = deck.read_text(errors="replace").splitlines()
    end = next((k for k, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"), None)
    if end is None:
        raise blocks.MeasurementError(f"{deck}: no line .include cells.spice ends its header")
    header = lines[:end]
    for needed in (".lib ", ".temp ", ".param vdd="):
        if not any(line.lower().startswith(needed) for line in header):
            raise blocks.MeasurementError(f"{deck}: its header has no {needed.strip()} line")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(header) + "\n")
    return Path(target)


def gain_error_db(model_db, transistor_db):
    """Magnitude of the model's probe gain less the transistors', in dB."""
    for name, value in (("model", model_db), ("transistor", transistor_db)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"the {name} probe gain is not a finite number: {value!r}")
    return abs(model_db - transistor_db)


def main():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    try:
        if missing:
            raise blocks.MeasurementError(f"not set: {', '.join(missing)}")
        folder = Path(os.environ["SIGNOFF_DIR"])
        bench = read_bench(folder)
        header = Path(os.environ["SIGNOFF_HEADER"])
        if not header.is_file():
            header = deck_header(folder, folder / "model" / "header.spice")
        # the block runs keep to a folder of their own beside the transistor bench's files. the
        # protection runs at the model bench's levels as well as the bench's own, so the stage's
        # solve climbs through the same table as in the model bench
        parameters = blocks.block_parameters(
            folder / "model", header, os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
            blocker_levels_dbm=tuple(sorted({*blocks.BLOCKER_LEVELS_DBM, bench["blocker_dbm"]})))
        (folder / "model" / "parameters.json").write_text(json.dumps(parameters))
        row = amplifier.interferer(parameters, [bench["blocker_dbm"]])[0]
        error = gain_error_db(row["s21_db"], bench["probe_gain_db"])
    except (blocks.MeasurementError, OSError, ValueError, KeyError, RuntimeError) as problem:
        print(f"blocker_model: {problem}", file=sys.stderr)
        return 1

    printed = {
        "model_probe_gain_db": row["s21_db"],
        "probe_gain_error_db": error,
        "model_rfin_mean_v": row["offset_v"],
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks

SPARAMETERS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
REFERENCE_OHM = 50.0
FIGURE_HZ = 2.65e9
LOW_BAND_HZ = 2.35e9
BAND_SELECT = blocks.ROOT / "benches" / "band_select.inc"


class InputError(Exception):
    pass


def read_wrdata(path):
    """Frequencies and a [frequency][2][2] complex array from ngspice's wrdata of the four complex S-parameters."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")

    # wr_vecnames writes each complex vector's name twice, over its real and imaginary columns
    expected = ["frequency"] + [name for name in SPARAMETERS for _ in range(2)]
    if lines[0] != expected:
        raise InputError(f"{path}: header {' '.join(lines[0])!r}, expected {' '.join(expected)!r}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(expected):
            raise InputError(f"{path}:{number}: {len(words)} columns, expected {len(expected)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} data rows, expected a sweep")

    table = np.array(rows)
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise InputError(f"{path}: frequencies are not positive and rising")

    # columns pair up as s11, s21, s12, s22, each real then imaginary
    values = table[:, 1::2] + 1j * table[:, 2::2]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return frequency, s


def series_impedance(frequency, passives):
    """Cdc and Lg with its Q resistance, as the input network of the benches holds them."""
    omega = 2 * np.pi * np.asarray(frequency)
    lg_ohm = 2 * math.pi * passives["passives.q_frequency_hz"] * passives["passives.lg_h"] / passives["passives.lg_q"]
    return 1 / (1j * omega * passives["passives.cdc_f"]) + 1j * omega * passives["passives.lg_h"] + lg_ohm


def deembed_input(s, series_ohm):
    """S at the far side of an element in series with port 1: it adds to Z11 alone."""
    identity = np.eye(2)
    z = REFERENCE_OHM * np.linalg.solve((identity - s).swapaxes(-1, -2), (identity + s).swapaxes(-1, -2)).swapaxes(-1, -2)
    z[:, 0, 0] -= series_ohm
    return np.linalg.solve((z + REFERENCE_OHM * identity).swapaxes(-1, -2),
                           (z - REFERENCE_OHM * identity).swapaxes(-1, -2)).swapaxes(-1, -2)


def low_band(environment=os.environ, select=BAND_SELECT):
    """The run's band: signoff's --at low_band, or else the deck's own default in band_select.inc."""
    text = environment.get("SIGNOFF_LOW_BAND")
    source = "SIGNOFF_LOW_BAND"
    if text is None:
        if not select.is_file():
            raise InputError(f"{select}: no such file")
        match = re.search(r"^\.param\s+low_band\s*=\s*(\S+)", select.read_text(), re.IGNORECASE | re.MULTILINE)
        if not match:
            raise InputError(f"{select}: no .param low_band")
        text, source = match.group(1), str(select)
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{source}: low_band is {text!r}, not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise InputError(f"{source}: low_band is {text!r}, not 0 or 1")
    return value == 1.0


def describe(passives, low=False):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    supply = os.environ.get("SIGNOFF_VDD", "unknown")
    temp = os.environ.get("SIGNOFF_TEMP", "unknown")
    feed = (f"VDD is fed from an ideal {supply} V source through {passives['passives.feed_h'] * 1e9:g} nH "
            f"and {passives['passives.feed_ohm']:g} ohm, and IREF is 100 uA with EN at VDD.")
    heading = (f"stoutinput LNA, extracted macro with the band switch's schematic in ngspice, corner {corner} "
               f"({supply} V, {temp} C).")
    state = ("Band: low_band is tied to the VDD source through 1 kohm, which selects the low band (2.30 to 2.40 GHz)."
             if low else "Band: low_band is tied to VSS through 1 kohm, which selects the band of 2.6 to 2.69 GHz.")
    output = "Port 2 is the RFOUT pin into 50 ohm."
    board = (f"Port 1 is the 50 ohm source ahead of the off-chip Cdc ({passives['passives.cdc_f'] * 1e12:g} pF) "
             f"and Lg ({passives['passives.lg_h'] * 1e9:g} nH, Q {passives['passives.lg_q']:g} at "
             f"{passives['passives.q_frequency_hz'] / 1e9:g} GHz), which this file includes, so no further "
             "input match goes ahead of it.")
    pins = (f"Port 1 is the RFIN pin. The off-chip Cdc ({passives['passives.cdc_f'] * 1e12:g} pF) and Lg "
            f"({passives['passives.lg_h'] * 1e9:g} nH, Q {passives['passives.lg_q']:g}) were de-embedded from the "
            "simulation with the source ahead of them, so RFIN sits at its own bias through Rb and the input "
            "match is the user's. RFIN must be DC-blocked ahead of port 1.")
    return {"lna": "\n".join((heading, state, board, output, feed)),
            "lna_pins": "\n".join((heading, state, pins, output, feed))}


def write_network(name, frequency, s, folder, comments):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=REFERENCE_OHM, name=name)
    network.comments = comments
    network.write_touchstone(name, dir=str(folder), form="ri", skrf_comment=False)
    path = folder / f"{name}.s2p"
    if not path.is_file():
        raise InputError(f"scikit-rf wrote no {path}")
    return path


def figures_at(path, frequency_hz=FIGURE_HZ):
    """S21 and S11 in dB read back from a written file, interpolated at frequency_hz."""
    network = skrf.Network(str(path))
    if not network.f[0] <= frequency_hz <= network.f[-1]:
        raise InputError(f"{path}: does not reach {frequency_hz / 1e9:g} GHz")
    # a cubic in log frequency, because a straight line between the sweep's points 2.3% apart
    # reads S21 0.03 dB low near the band
    spline = CubicSpline(np.log(network.f), network.s, axis=0)
    s = spline(math.log(frequency_hz))
    return 20 * math.log10(abs(s[1, 0])), 20 * math.log10(abs(s[0, 0]))


def main(arguments):
    parser = argparse.ArgumentParser(description="the sp bench's sweep as Touchstone files at two reference planes")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, by default $SIGNOFF_DIR")
    parser.add_argument("--spice", type=Path, default=blocks.SPICE, help="folder of the bench networks")
    options = parser.parse_args(arguments)
    folder = options.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        print("Error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        low = low_band()
        frequency, s = read_wrdata(folder / "sparameters.txt")
        passives = blocks.read_passives(options.spice)
        s21_peak_db = 20 * math.log10(np.max(np.abs(s[:, 1, 0])))
        comments = describe(passives, low)
        pins = deembed_input(s, series_impedance(frequency, passives))
        if not np.all(np.isfinite(pins)):
            raise InputError(f"{folder}: de-embedding Cdc and Lg gave non-finite S")
        suffix = "_low" if low else ""
        written = {"board": write_network(f"lna{suffix}", frequency, s, folder, comments["lna"]),
                   "pins": write_network(f"lna_pins{suffix}", frequency, pins, folder, comments["lna_pins"])}
        printed = {}
        for plane, path in written.items():
            printed[f"{plane}_s21_db"], printed[f"{plane}_s11_db"] = figures_at(path)
            if low:
                printed[f"{plane}_s21_low_db"], printed[f"{plane}_s11_low_db"] = figures_at(path, LOW_BAND_HZ)
    except (InputError, blocks.MeasurementError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for path in written.values():
        print(f"touchstone: {path}, {len(frequency)} points, {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    print(f"s21_peak_db = {s21_peak_db:.4f}")
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

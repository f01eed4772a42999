import math
import os
import sys
from pathlib import Path

import numpy as np
import skrf

SPARAMETERS = ("s_1_1", "s_2_1", "s_1_2", "s_2_2")
REFERENCE_OHM = 50.0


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


def write_network(frequency, s, folder):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=REFERENCE_OHM, name="lna")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    network.comments = f"stoutinput LNA, extracted core in ngspice, corner {corner}"
    network.write_touchstone("lna", dir=str(folder), form="ri", skrf_comment=False)
    return folder / "lna.s2p"


def main(arguments):
    if len(arguments) > 1:
        print("usage: touchstone.py [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)

    try:
        frequency, s = read_wrdata(folder / "sparameters.txt")
        s21_peak_db = 20 * math.log10(np.max(np.abs(s[:, 1, 0])))
        written = write_network(frequency, s, folder)
    except InputError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"touchstone: {written}, {len(frequency)} points, {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz")
    print(f"s21_peak_db = {s21_peak_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

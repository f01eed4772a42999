#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

FREQUENCY_START_HZ = 1.0e9
FREQUENCY_STOP_HZ = 5.0e9
FREQUENCY_POINTS = 401
FIGURE_FREQUENCY_HZ = 2.65e9
LOW_BAND_FREQUENCY_HZ = 2.35e9
PORT_OHM = 50.0
IREF_A = 100e-6

# a guard against a hung run, far above the protection's 3 cpu minutes under a blocker, because a
# loaded machine stretches every run's wall time
RUN_TIMEOUT_S = 1800
LOG_FAULT = re.compile(r"\berror\b|timestep too small", re.IGNORECASE)

# the sense resistor is small against the drain's own impedance, and its share is divided out
SENSE_OHM = 1.0

BIAS_STEP_V = 5e-3

# the cascode's ports in the order of the model's admittance matrix
CASCODE_PORTS = ("g", "d", "out", "s")
BAND_PORTS = ("g", "s")
BAND_STATES = ("off", "on")

# the cascode alone against the lna's own drain current
CELL_CURRENT_TOLERANCE = 0.01

# a dc sweep passes ddn's reverse knee at 78 mV, where only a slow transient stalls
PROTECTION_SWEEP_START_V = -3.0
PROTECTION_SWEEP_STOP_V = 6.0
PROTECTION_SWEEP_STEP_V = 2e-3

# a 500 ps edge through 2 ohm and the feed's 1 nH is as fast as a hot plug on the board,
# far inside the trigger's 190 ns, so the clamp fires at the corner's own supply
CLAMP_FEED_OHM = 2.0
CLAMP_FEED_H = 1e-9
CLAMP_EDGE_START_S = 1e-9
CLAMP_EDGE_S = 500e-12
CLAMP_STOP_S = 40e-9
CLAMP_STEP_S = 5e-12

# the cascode's large-signal drain current, gate and drain swept with the source held
TABLE_GATE_START_V = -1.5
TABLE_GATE_STOP_V = 3.5
TABLE_GATE_STEP_V = 0.025
TABLE_DRAIN_START_V = -2.0
TABLE_DRAIN_STOP_V = 5.0
TABLE_DRAIN_STEP_V = 0.05

# the protection under the blocker, each level a transient of its own
BLOCKER_HZ = 2.5e9
BLOCKER_LEVELS_DBM = (0.0, 20.0)
BLOCKER_START_S = 20e-9
BLOCKER_RAMP_S = 20e-9
# rfin's mean settles through rb and cdc (0.44 us) and ddn's stored charge builds with its
# 700 ns transit time, so the window opens as late as in the transistor bench
BLOCKER_SETTLE_S = 2.2e-6
BLOCKER_CYCLES = 50
BLOCKER_HELD_S = 10e-9
# ddn's reverse knee stops a transient wherever the blocker drags it through slowly. gmin is
# added once to each folded device, a 180th of what an island would see, so 2e-7 moves rfin
# by 1 to 2.2%; the run stops where rfin's level moves by more than BLOCKER_SHIFT_PCT. at
# slow_cold 1e-7 stops at 20 dBm and 2e-7 moves rfin by 2.19%, hence the finer steps
BLOCKER_GMIN = (None, 1e-7, 1.25e-7, 1.5e-7, 1.75e-7, 2e-7)
BLOCKER_SHIFT_PCT = 2.0
# the folded protection's dc current against the islands' own i-v
FOLD_TOLERANCE = 0.01
FOLD_CHECK_V = (-1.0, 2.0, 3.0)

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# esd_rfin with the stack well's estimate, vdd held at its level
PROTECTION = """Vsupply vdd 0 {vdd}
Xprotect rfin vdd 0 stack esd_rfin
Xwell stack 0 stack_well
"""

SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class MeasurementError(Exception):
    pass


def expected_frequency():
    return np.linspace(FREQUENCY_START_HZ, FREQUENCY_STOP_HZ, FREQUENCY_POINTS)


def sweep_card(kind):
    return f"{kind} lin {FREQUENCY_POINTS} {FREQUENCY_START_HZ:.6e} {FREQUENCY_STOP_HZ:.6e}"


# ngspice output

def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no ngspice log")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if LOG_FAULT.search(line):
            raise MeasurementError(f"{path}:{number}: {line.strip()}")


def run_ngspice(deck, timeout_s=RUN_TIMEOUT_S):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired as error:
            raise MeasurementError(f"{deck}: ngspice ran past {timeout_s} s") from error
    if result.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    check_log(log)
    return time.monotonic() - start


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: cut short in its last line")
    lines = text.splitlines()
    names = lines[0].split() if lines else []
    if not names or re.match(r"^[-+.\d]", names[0]):
        raise MeasurementError(f"{path}:1: no line of vector names")
    if len(names) != columns:
        raise MeasurementError(f"{path}:1: {len(names)} names, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: no number in {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data")
    return np.array(rows)


def read_values(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r"^\s*([\w.()#:]+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: unreadable line {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: no number in {line.strip()!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: not finite: {line.strip()!r}")
        values[match.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def check_grid(frequency, expected=None):
    expected = expected_frequency() if expected is None else np.asarray(expected)
    frequency = np.asarray(frequency)
    if frequency.shape != expected.shape:
        raise MeasurementError(f"{len(frequency)} sweep points, expected {len(expected)}")
    tolerance = 1e-6*float(np.min(np.abs(np.diff(expected)))) if len(expected) > 1 else 1e-6*abs(expected[0])
    if not np.allclose(frequency, expected, rtol=0, atol=tolerance):
        worst = int(np.argmax(np.abs(frequency - expected)))
        raise MeasurementError(f"sweep point {frequency[worst]:.6e} where {expected[worst]:.6e} was expected")
    return frequency


def complex_columns(table, count, first=1):
    if table.shape[1] != first + 2*count:
        raise MeasurementError(f"{table.shape[1]} columns, expected {first + 2*count}")
    return [table[:, first + 2*k] + 1j*table[:, first + 2*k + 1] for k in range(count)]


def read_complex(path, count, expected=None):
    table = read_table(path, 1 + 2*count)
    frequency = check_grid(table[:, 0], expected)
    return frequency, complex_columns(table, count)


# arithmetic

def admittance_from_currents(currents, drive_v=1.0):
    # ngspice's branch current flows into a source's positive node, so the current into the
    # port that the source holds is its negative
    return -np.asarray(currents, dtype=complex)/drive_v


def s_from_admittance(admittance, z0=PORT_OHM):
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.ndim <= 1:
        return (1 - z0*admittance)/(1 + z0*admittance)
    identity = np.eye(admittance.shape[-1])
    return np.linalg.solve((identity + z0*admittance).swapaxes(-1, -2),
                           (identity - z0*admittance).swapaxes(-1, -2)).swapaxes(-1, -2)


def s_matrix(s11, s21, s12, s22):
    return np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)


def index_at(frequency, target):
    index = int(np.argmin(np.abs(np.asarray(frequency) - target)))
    if abs(frequency[index] - target) > 1.0:
        raise MeasurementError(f"{target:.6e} Hz is not on the grid")
    return index


def db(value):
    return 20*math.log10(abs(value))


def noise_current_from_sense(sense_v_rthz, sense_ohm, shunt_admittance):
    # the node's own admittance takes a share of the noise current beside the sense resistor
    return np.asarray(sense_v_rthz)**2*np.abs(1/sense_ohm + np.asarray(shunt_admittance))**2


def first_crossing(time_s, wave, level):
    time_s = np.asarray(time_s)
    wave = np.asarray(wave)
    above = wave >= level
    if above.size == 0 or above[0]:
        raise MeasurementError(f"the wave starts at or above {level:.4g}")
    hits = np.nonzero(above)[0]
    if hits.size == 0:
        raise MeasurementError(f"the wave never reaches {level:.4g}")
    k = int(hits[0])
    return time_s[k - 1] + (level - wave[k - 1])*(time_s[k] - time_s[k - 1])/(wave[k] - wave[k - 1])


def turn_on_delay(time_s, supply_v, clamp_a):
    final = supply_v[-1]
    if final <= 0:
        raise MeasurementError(f"the supply ends at {final:.4g} V")
    edge = first_crossing(time_s, supply_v, final/2)
    peak = float(np.max(clamp_a))
    if peak <= 0:
        raise MeasurementError("the clamp carries no current")
    return first_crossing(time_s, clamp_a, peak/2) - edge, peak


def check_same_current(cell_a, lna_a, tolerance=CELL_CURRENT_TOLERANCE):
    """The cascode alone must sit at the lna's operating point, or its admittances do not apply."""
    if not (math.isfinite(cell_a) and math.isfinite(lna_a)) or lna_a <= 0:
        raise MeasurementError(f"cascode currents {cell_a!r} A alone and {lna_a!r} A in the lna")
    if abs(cell_a - lna_a) > tolerance * lna_a:
        raise MeasurementError(f"the cascode alone carries {cell_a*1e3:.4g} mA against {lna_a*1e3:.4g} mA "
                               "in the lna")


def dc_resistance(voltage_v, current_a):
    slope = np.polyfit(np.asarray(voltage_v), np.asarray(current_a), 1)[0]
    if not math.isfinite(slope) or slope <= 0:
        raise MeasurementError(f"the dc slope is {slope:.4g} A/V")
    return 1/slope


# passives from the project's spice files

def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip(), re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{text!r} is no spice number")
    scale = SPICE_SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1))*scale


def find_line(path, pattern, what):
    for line in Path(path).read_text().splitlines():
        match = re.match(pattern, line.strip(), re.IGNORECASE)
        if match:
            return match
    raise MeasurementError(f"{path}: no {what} found")


def inductor_q(path, cell):
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasurementError(f"{path}: no subcircuit {cell}")
    match = re.search(r"^R\w*\s+\S+\s+\S+\s+\{2\*3\.14159265\*(\S+?)\*l/(\S+?)\}", body.group(0),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise MeasurementError(f"{path}: no series resistance 2 pi f l/q in {cell}")
    return spice_number(match.group(2)), spice_number(match.group(1))


def read_passives(spice=SPICE):
    networks = spice / "bench_networks.sp"
    lna_blocks = spice / "lna_blocks.sp"
    inductors = spice / "inductors.sp"
    for path in (networks, lna_blocks, inductors):
        if not path.is_file():
            raise MeasurementError(f"{path}: missing")

    lg = find_line(networks, r"^\.subckt\s+input_network\b.*\blg\s*=\s*(\S+)", "input_network lg default")
    cdc = find_line(networks, r"^Cdc\s+\S+\s+\S+\s+(\S+)", "Cdc")
    lg_cell = find_line(networks, r"^Xlg\s+\S+\s+\S+\s+(\w+)", "Xlg")
    ls = find_line(lna_blocks, r"^Xls\s+\S+\s+\S+\s+(\w+)\s+l\s*=\s*(\S+)", "Xls")
    ld = find_line(lna_blocks, r"^Xld\s+\S+\s+\S+\s+(\w+)\s+l\s*=\s*(\S+)", "Xld")
    feed_l = find_line(networks, r"^Lfeed\s+\S+\s+\S+\s+(\S+)", "Lfeed")
    feed_r = find_line(networks, r"^Rfeed\s+\S+\s+\S+\s+(\S+)", "Rfeed")

    lg_q, lg_frequency = inductor_q(inductors, lg_cell.group(1))
    ls_q, ls_frequency = inductor_q(inductors, ls.group(1))
    ld_q, ld_frequency = inductor_q(inductors, ld.group(1))
    if ls_q != ld_q:
        raise MeasurementError(f"Ls has q {ls_q} and Ld q {ld_q}, the model takes one on-chip q")
    if len({lg_frequency, ls_frequency, ld_frequency}) != 1:
        raise MeasurementError("the inductors' q are given at different frequencies")

    return {
        "passives.cdc_f": spice_number(cdc.group(1)),
        "passives.lg_h": spice_number(lg.group(1)),
        "passives.lg_q": lg_q,
        "passives.ls_h": spice_number(ls.group(2)),
        "passives.ld_h": spice_number(ld.group(2)),
        "passives.onchip_q": ls_q,
        "passives.q_frequency_hz": lg_frequency,
        "passives.feed_h": spice_number(feed_l.group(1)),
        "passives.feed_ohm": spice_number(feed_r.group(1)),
    }


# decks

def deck_text(title, header, netlist, body, includes=()):
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{SPICE / name}"' for name in includes]
    return "\n".join(lines) + "\n\n" + body.strip() + "\n.end\n"


def band_select(low_band):
    """low_band through 1 kohm as the benches drive it: from the ideal supply, or from vss."""
    return f"Rband low_band {'supply' if low_band else 'vss'} 1k"


def transistor_deck(low_band=False, suffix=""):
    return f"""
* the lna flat, so that .probe reaches the cascode's drain pin
Vsupply supply 0 {{vdd}}
Xfeed supply vdd supply_feed
Vground vss 0 0
{band_select(low_band)}
Iref 0 iref {IREF_A}
Venable enable 0 {{vdd}}
Renable enable en 1k
Vport port 0 dc 0 ac 1 portnum 1 z0 {PORT_OHM}
Xinput port rfin input_network
Vload rfout 0 dc 0 ac 0 portnum 2 z0 {PORT_OHM}
* m2 carries m1's drain current out of the cascode's d pin
.probe i(xamplifier,4)

{CONTROL}op
let gate_v = v(rfin)
let cascode_gate_v = v(vcas)
let drain_v = v(d)
let source_v = v(s)
let drain_current_a = i(xamplifier:d)
print gate_v cascode_gate_v drain_v source_v drain_current_a > operating_point{suffix}.txt
{sweep_card("sp")}
wrdata transistor_s{suffix}.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
"""


def powered_bias(gate_v):
    return f"""* vcas from the bias block, whose filter the drain's swing reaches through m2's cgd
Vsupply vdd 0 {{vdd}}
Iref 0 iref {IREF_A}
Venable enable 0 {{vdd}}
Renable enable en 1k
Vbias vg 0 dc {gate_v:.9g}
Xbias iref en vg vcas vdd 0 bias
"""


def cascode_admittance_deck(gate_v, drain_v, source_v):
    # one ac run from each port in turn, the others held at ac ground
    drives = "".join(f"alter @v{port}[acmag]=1\n{sweep_card('ac')}\n"
                     f"wrdata cascode_{port}.txt i(vg) i(vd) i(vout) i(vs)\nalter @v{port}[acmag]=0\n"
                     for port in CASCODE_PORTS)
    return f"""
* s held at its level on ls, so m1 carries the lna's own current
Vs s 0 dc {source_v:.9g} ac 0
Vg g 0 dc {gate_v:.9g} ac 0
Vd d 0 dc {drain_v:.9g} ac 0
Vout out 0 dc 0 ac 0
{powered_bias(gate_v)}Xcell g s vcas d out 0 cascode

{CONTROL}op
let cell_current_a = -i(vd)
print cell_current_a > cascode_op.txt
{drives}.endc
"""


def band_deck(gate_v, source_v, state):
    # one ac run from g and one from s, the other held at ac ground
    drives = "".join(f"alter @v{port}[acmag]=1\n{sweep_card('ac')}\n"
                     f"wrdata band_{state}_{port}.txt i(vg) i(vs)\nalter @v{port}[acmag]=0\n"
                     for port in BAND_PORTS)
    level = "{vdd}" if state == "on" else "0"
    return f"""
* g and s held at the lna's levels, low_band driven through 1 kohm as in the benches
Vsupply vdd 0 {{vdd}}
Vg g 0 dc {gate_v:.9g} ac 0
Vs s 0 dc {source_v:.9g} ac 0
Vselect select 0 dc {level}
Rselect select low_band 1k
Xband g s low_band vdd 0 band_switch

{CONTROL}{drives}.endc
"""


def read_band(folder, state):
    """The band switch's nodal admittance on g and s, [frequency][2][2]."""
    folder = Path(folder)
    columns = []
    for port in BAND_PORTS:
        _, currents = read_complex(folder / f"band_{state}_{port}.txt", 2)
        columns.append(np.stack(currents, axis=-1))
    return admittance_from_currents(np.stack(columns, axis=-1))


def band_admittance(runs, state, gate_v, source_v):
    # only g and s are probed, because the switch's inner node need not keep its name once drawn
    outputs = [f"band_{state}_{port}.txt" for port in BAND_PORTS]
    runs.run(f"band_{state}", f"admittance of band_switch with low_band {'at vdd' if state == 'on' else 'at vss'}",
             band_deck(gate_v, source_v, state), outputs)
    return read_band(runs.folder, state)


def cascode_noise_deck(gate_v, drain_v, source_v, cell_current_a):
    held_v = drain_v + cell_current_a*SENSE_OHM
    return f"""
* the drain source is raised by the sense resistor's drop, so d sits at its operating level
Vs s 0 dc {source_v:.9g}
Vg g 0 dc {gate_v:.9g} ac 1
Vd held 0 dc {held_v:.9g}
Rsense held d {SENSE_OHM} noisy=0
Vout out 0 dc 0
{powered_bias(gate_v)}Xcell g s vcas d out 0 cascode

{CONTROL}{sweep_card("noise v(d,held) vg")}
setplot noise1
wrdata cascode_noise.txt onoise_spectrum
.endc
"""


def protection_deck(gate_v):
    return f"""
Vrfin rfin 0 dc {gate_v:.9g} ac 1
{PROTECTION}
{CONTROL}{sweep_card("ac")}
wrdata protection.txt i(vrfin)
.endc
"""


def bias_deck(gate_v):
    return f"""
Vsupply vdd 0 {{vdd}}
Iref 0 iref {IREF_A}
Venable enable 0 {{vdd}}
Renable enable en 1k
Vg vg 0 dc {gate_v:.9g} ac 1
Xbias iref en vg vcas vdd 0 bias

{CONTROL}{sweep_card("ac")}
wrdata bias.txt i(vg)
dc vg {gate_v - BIAS_STEP_V:.9g} {gate_v + BIAS_STEP_V:.9g} {BIAS_STEP_V:.9g}
wrdata bias_dc.txt i(vg)
.endc
"""


def supply_deck():
    return f"""
* the supply node as the lna's drain load returns to it: decap and clamp, vdd held at its level
Vvdd vdd 0 dc {{vdd}} ac 1
Xdecap vdd 0 decap
Xclamp vdd 0 esd_clamp

{CONTROL}{sweep_card("ac")}
wrdata supply.txt i(vvdd)
.endc
"""


def output_protection_deck():
    return f"""
Vrfout rfout 0 dc 0 ac 1
Vsupply vdd 0 {{vdd}}
Xoutput_protection rfout vdd 0 esd_rfout

{CONTROL}{sweep_card("ac")}
wrdata output_protection.txt i(vrfout)
.endc
"""


def protection_iv_deck():
    return f"""
Vrfin rfin 0 dc 0
{PROTECTION}
{CONTROL}dc vrfin {PROTECTION_SWEEP_START_V} {PROTECTION_SWEEP_STOP_V} {PROTECTION_SWEEP_STEP_V}
wrdata protection_iv.txt i(vrfin)
.endc
"""


def clamp_deck():
    edge_end = CLAMP_EDGE_START_S + CLAMP_EDGE_S
    return f"""
Vstep supply 0 pwl(0 0 {CLAMP_EDGE_START_S:.6g} 0 {edge_end:.6g} {{vdd}})
Rfeed supply feed {CLAMP_FEED_OHM}
Lfeed feed vdd {CLAMP_FEED_H:.6g}
Vsense vdd clamp 0
Xclamp clamp 0 esd_clamp

{CONTROL}tran {CLAMP_STEP_S:.6g} {CLAMP_STOP_S:.6g} 0 {CLAMP_STEP_S:.6g}
wrdata clamp.txt v(supply) i(vsense)
.endc
"""


def cascode_table_deck(gate_v, drain_v, source_v):
    return f"""
* s held at its level on ls, vcas from the bias block
Vs s 0 dc {source_v:.9g}
Vg g 0 dc {gate_v:.9g}
Vd d 0 dc {drain_v:.9g}
Vout out 0 dc 0
{powered_bias(gate_v)}Xcell g s vcas d out 0 cascode

{CONTROL}dc vd {TABLE_DRAIN_START_V} {TABLE_DRAIN_STOP_V} {TABLE_DRAIN_STEP_V} vg {TABLE_GATE_START_V} {TABLE_GATE_STOP_V} {TABLE_GATE_STEP_V}
wrdata cascode_table.txt i(vd)
.endc
"""


def table_grid(start, stop, step):
    return np.linspace(start, stop, int(round((stop - start)/step)) + 1)


def read_cascode_table(path):
    """Drain current into the cell, [gate][drain], from a nested dc sweep with the drain inside."""
    gate = table_grid(TABLE_GATE_START_V, TABLE_GATE_STOP_V, TABLE_GATE_STEP_V)
    drain = table_grid(TABLE_DRAIN_START_V, TABLE_DRAIN_STOP_V, TABLE_DRAIN_STEP_V)
    table = read_table(path, 2)
    if len(table) != len(gate)*len(drain):
        raise MeasurementError(f"{path}: {len(table)} points, expected {len(gate)} gate by {len(drain)} drain")
    check_grid(table[:, 0], np.tile(drain, len(gate)))
    # ngspice's branch current flows into the source's positive node, out of the drain
    return gate, drain, -table[:, 1].reshape(len(gate), len(drain))


def fold_protection(netlist, name="esd_rfin_folded"):
    """esd_rfin with its identical islands joined into one instance a group (text, island count)."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"^\.subckt\s+esd_rfin\s+(.*?)$(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise MeasurementError(f"{netlist}: no subcircuit esd_rfin")
    groups, kept = {}, []
    for line in body.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "cC" and len(fields) == 4:
            kept.append(line.strip())
        elif fields[0][0] in "xX" and len(fields) in (6, 7) and fields[3].lower() in ("dantenna", "dpantenna"):
            # the lna's extraction arrives with its islands already folded, m their count
            count = 1
            if len(fields) == 7:
                match = re.fullmatch(r"m=(\d+)", fields[6].lower())
                if not match:
                    raise MeasurementError(f"{netlist}: esd_rfin holds {line.strip()!r}, which the fold does not know")
                count = int(match.group(1))
            key = (fields[1], fields[2], fields[3].lower(), fields[4].lower(), fields[5].lower())
            groups[key] = groups.get(key, 0) + count
        else:
            raise MeasurementError(f"{netlist}: esd_rfin holds {line.strip()!r}, which the fold does not know")
    if not groups:
        raise MeasurementError(f"{netlist}: esd_rfin holds no antenna diodes")
    # m on the kit's own diode subcircuit; the fold is checked against the islands' dc i-v
    lines = [f".subckt {name} {body.group(1).strip()}"] + kept
    lines += [f"Xgroup{k} {a} {b} {model} {l} {w} m={count}"
              for k, ((a, b, model, l, w), count) in enumerate(sorted(groups.items()))]
    return "\n".join(lines + [f".ends {name}", ""]), sum(groups.values())


def check_fold(voltage_v, folded_a, islands_a, tolerance=FOLD_TOLERANCE):
    for v, folded, island in zip(voltage_v, folded_a, islands_a):
        if not abs(folded - island) <= tolerance*abs(island):
            raise MeasurementError(f"the folded protection carries {folded:.5g} A at {v:g} V against "
                                   f"{island:.5g} A on its islands")


def fold_check_deck(folded):
    # each op makes a plot of its own, so the currents are carried in shell variables
    points = "\n".join(f"alter vrfin dc = {v}\nop\nlet current = -i(vrfin)\nset current_{k} = $&current"
                       for k, v in enumerate(FOLD_CHECK_V))
    names = " ".join(f"current_{k}" for k in range(len(FOLD_CHECK_V)))
    vectors = "\n".join(f"let current_{k} = $current_{k}" for k in range(len(FOLD_CHECK_V)))
    return f"""
.include "{folded}"
Vrfin rfin 0 dc 0
Vsupply vdd 0 {{vdd}}
Xprotect rfin vdd 0 stack esd_rfin_folded
Xwell stack 0 stack_well

{CONTROL}{points}
{vectors}
print {names} > fold_check.txt
.endc
"""


def emf_v(level_dbm):
    return math.sqrt(8*PORT_OHM*1e-3*10**(level_dbm/10))


def blocker_window():
    start = BLOCKER_START_S + BLOCKER_RAMP_S + BLOCKER_SETTLE_S
    return start, start + BLOCKER_CYCLES/BLOCKER_HZ


def protection_blocker_deck(folded, level_dbm, gate_v, drain_v, ls_h, gmin, name):
    window_from, window_to = blocker_window()
    options = "method=trap reltol=1e-4" + (f" gmin={gmin:.3g}" if gmin else "")
    omega = f"2*3.14159265358979*{BLOCKER_HZ:.6g}"
    return f"""
.include "{folded}"
* rfin's other loads as in the lna: the bias block through rb, and m1's gate on ls with the
* cascode's drain held, because m2's source holds m1's drain low against the drain's swing
Vsupply vdd 0 {{vdd}}
Iref 0 iref {IREF_A}
Venable enable 0 {{vdd}}
Renable enable en 1k
Xbias iref en rfin vcas vdd 0 bias
Vsense rfin protected 0
Xprotect protected vdd 0 stack esd_rfin_folded
Xwell stack 0 stack_well
Xcell rfin s vcas d out 0 cascode
Xls s 0 inductor_q10 l={ls_h:.6g}
Vd d 0 dc {drain_v:.9g}
Vout out 0 dc 0

* the blocker's emf behind the port, cdc and lg, ramped over {BLOCKER_RAMP_S*1e9:g} ns
Rsource port source {PORT_OHM}
Xinput source rfin input_network
Bport port 0 v = {emf_v(level_dbm):.9g}*min(max(time-{BLOCKER_START_S:.6g},0)/{BLOCKER_RAMP_S:.6g},1)*sin({omega}*max(time-{BLOCKER_START_S:.6g},0))

{CONTROL}op
let reference_rfin_v = v(rfin)
set reference_rfin = $&reference_rfin_v
option {options}
save v(rfin) i(vsense)
tran 2p {window_to:.9g}
meas tran held_rfin_v avg v(rfin) from={BLOCKER_START_S - BLOCKER_HELD_S:.6g} to={BLOCKER_START_S:.6g}
meas tran held_current_a avg i(vsense) from={BLOCKER_START_S - BLOCKER_HELD_S:.6g} to={BLOCKER_START_S:.6g}
let cosine = cos({omega}*(time-{BLOCKER_START_S:.6g}))
let sine = sin({omega}*(time-{BLOCKER_START_S:.6g}))
let rfin_cosine = v(rfin)*cosine
let rfin_sine = v(rfin)*sine
let current_cosine = i(vsense)*cosine
let current_sine = i(vsense)*sine
meas tran rfin_mean_v avg v(rfin) from={window_from:.9g} to={window_to:.9g}
meas tran current_mean_a avg i(vsense) from={window_from:.9g} to={window_to:.9g}
meas tran rfin_cosine_v avg rfin_cosine from={window_from:.9g} to={window_to:.9g}
meas tran rfin_sine_v avg rfin_sine from={window_from:.9g} to={window_to:.9g}
meas tran current_cosine_a avg current_cosine from={window_from:.9g} to={window_to:.9g}
meas tran current_sine_a avg current_sine from={window_from:.9g} to={window_to:.9g}
let covered_s = time[length(time)-1]
let reference_rfin_v = $reference_rfin
print reference_rfin_v held_rfin_v held_current_a rfin_mean_v current_mean_a rfin_cosine_v rfin_sine_v current_cosine_a current_sine_a covered_s > {name}.txt
.endc
"""


BLOCKER_VALUES = ("reference_rfin_v", "held_rfin_v", "held_current_a", "rfin_mean_v", "current_mean_a",
                  "rfin_cosine_v", "rfin_sine_v", "current_cosine_a", "current_sine_a", "covered_s")


def blocker_phasors(values):
    """RFIN's fundamental phasor and the protection's admittance and mean current from one run.

    With v = V0 + Re(V1 exp(j w t)), the window's averages of v cos and v sin are Re V1 / 2 and
    -Im V1 / 2. The mean current is taken against the one before the blocker, so that it is zero
    without a blocker.
    """
    _, window_to = blocker_window()
    if values["covered_s"] < window_to*(1 - 1e-6):
        raise MeasurementError(f"the run ends at {values['covered_s']*1e9:.4g} ns, before its window")
    rfin = 2*(values["rfin_cosine_v"] - 1j*values["rfin_sine_v"])
    current = 2*(values["current_cosine_a"] - 1j*values["current_sine_a"])
    if abs(rfin) <= 0:
        raise MeasurementError("rfin carries no blocker")
    shift = abs(values["held_rfin_v"]/values["reference_rfin_v"] - 1)*100
    return {
        "amplitude_v": abs(rfin),
        "admittance_s": current/rfin,
        "mean_current_a": values["current_mean_a"] - values["held_current_a"],
        "rfin_mean_v": values["rfin_mean_v"],
        "rfin_shift_pct": shift,
    }


def protection_blocker_run(runs, folded, level_dbm, gate_v, drain_v, ls_h):
    """One level, with the smallest gmin that carries ngspice through ddn's knee."""
    name = f"protection_blocker_{level_dbm:g}dbm".replace("-", "minus").replace(".", "p")
    problems = []
    for gmin in BLOCKER_GMIN:
        try:
            runs.run(name, f"esd_rfin under a {level_dbm:g} dBm blocker at 2.5 GHz",
                     protection_blocker_deck(folded, level_dbm, gate_v, drain_v, ls_h, gmin, name),
                     (f"{name}.txt",), ("wiring.sp", "bench_networks.sp"))
        except MeasurementError as error:
            log = runs.path(f"blocks_{name}.log")
            stalled = [line.strip() for line in log.read_text(errors="replace").splitlines()
                       if "timestep too small" in line.lower()] if log.is_file() else []
            if not stalled:
                raise
            problems.append(f"gmin {gmin or 'default'}: {stalled[0]}")
            continue
        result = blocker_phasors(read_values(runs.path(f"{name}.txt"), BLOCKER_VALUES))
        if result["rfin_shift_pct"] > BLOCKER_SHIFT_PCT:
            raise MeasurementError(f"gmin {gmin:.3g} moves rfin by {result['rfin_shift_pct']:.3g}% at "
                                   f"{level_dbm:g} dBm, more than {BLOCKER_SHIFT_PCT:g}%")
        result["gmin"] = gmin or 0.0
        return result
    raise MeasurementError(f"no gmin carries the protection at {level_dbm:g} dBm: " + "; ".join(problems))


def large_signal_parameters(runs, parameters, levels_dbm=BLOCKER_LEVELS_DBM):
    """The cascode's drain current table and the protection under the blocker at each level."""
    gate_v = parameters["cascode.gate_v"]
    drain_v = parameters["cascode.drain_v"]
    source_v = parameters["cascode.source_v"]

    runs.run("cascode_table", "large-signal drain current of the cascode",
             cascode_table_deck(gate_v, drain_v, source_v), ("cascode_table.txt",))
    gate, drain, current = read_cascode_table(runs.path("cascode_table.txt"))
    parameters.update({"cascode_table.gate_v": gate.tolist(), "cascode_table.drain_v": drain.tolist(),
                       "cascode_table.current_a": current.tolist(), "cascode_table.source_v": source_v})

    folded_text, islands = fold_protection(runs.netlist)
    folded = runs.path("protection_folded.sp")
    folded.write_text(folded_text)
    runs.run("fold_check", "dc current of the folded esd_rfin", fold_check_deck(folded),
             ("fold_check.txt",), ("wiring.sp",))
    names = [f"current_{k}" for k in range(len(FOLD_CHECK_V))]
    values = read_values(runs.path("fold_check.txt"), names)
    islands_a = np.interp(FOLD_CHECK_V, parameters["protection_iv.voltage_v"], parameters["protection_iv.current_a"])
    check_fold(FOLD_CHECK_V, [values[name] for name in names], islands_a)

    ls_h = read_passives()["passives.ls_h"]
    rows = [protection_blocker_run(runs, folded, level, gate_v, drain_v, ls_h) for level in levels_dbm]
    admittance = np.array([row["admittance_s"] for row in rows])
    parameters.update({
        "protection_blocker.islands": islands,
        "protection_blocker.level_dbm": [float(level) for level in levels_dbm],
        "protection_blocker.amplitude_v": [row["amplitude_v"] for row in rows],
        "protection_blocker.y_real": admittance.real.tolist(),
        "protection_blocker.y_imag": admittance.imag.tolist(),
        "protection_blocker.mean_current_a": [row["mean_current_a"] for row in rows],
        "protection_blocker.rfin_mean_v": [row["rfin_mean_v"] for row in rows],
        "protection_blocker.rfin_shift_pct": [row["rfin_shift_pct"] for row in rows],
        "protection_blocker.gmin": [row["gmin"] for row in rows],
    })
    return parameters

# runs

class Runs:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.seconds = {}
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path}: missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    def run(self, name, title, body, outputs, includes=()):
        for output in outputs:
            self.path(output).unlink(missing_ok=True)
        deck = self.folder / f"blocks_{name}.sp"
        deck.write_text(deck_text(title, self.header, self.netlist, body, includes))
        self.seconds[name] = run_ngspice(deck)

    def path(self, name):
        return self.folder / name


def transistor_figures(prefix, operating, s, at):
    """The whole lna's S-parameters, and its drain current where an operating point is given."""
    figures = {f"{prefix}.s_real": s.real.tolist(), f"{prefix}.s_imag": s.imag.tolist(),
               f"{prefix}.s21_db": db(s[at, 1, 0]), f"{prefix}.s11_db": db(s[at, 0, 0])}
    if operating is not None:
        figures[f"{prefix}.drain_current_a"] = operating["drain_current_a"]
    return figures


def block_parameters(folder, header, netlist, corner, vdd_v, temp_c, seconds=None,
                     blocker_levels_dbm=BLOCKER_LEVELS_DBM):
    runs = Runs(folder, header, netlist)
    parameters = {"corner": corner, "vdd_v": float(vdd_v), "temp_c": float(temp_c),
                  "frequency_hz": expected_frequency().tolist()}

    # whole lna
    runs.run("transistor", "s-parameters and operating point of the lna", transistor_deck(),
             ("operating_point.txt", "transistor_s.txt"),
             ("wiring.sp", "lna_core_blocks.sp", "lna_blocks.sp", "bench_networks.sp"))
    operating = read_values(runs.path("operating_point.txt"),
                            ["gate_v", "cascode_gate_v", "drain_v", "source_v", "drain_current_a"])
    if operating["drain_current_a"] <= 0:
        raise MeasurementError(f"m1 carries {operating['drain_current_a']:.4g} A")
    frequency, (s11, s21, s12, s22) = read_complex(runs.path("transistor_s.txt"), 4)
    s = s_matrix(s11, s21, s12, s22)
    at = index_at(frequency, FIGURE_FREQUENCY_HZ)
    gate_v = operating["gate_v"]

    # whole lna in the low band
    runs.run("transistor_low", "s-parameters and operating point of the lna with low_band at vdd",
             transistor_deck(low_band=True, suffix="_low"), ("operating_point_low.txt", "transistor_s_low.txt"),
             ("wiring.sp", "lna_core_blocks.sp", "lna_blocks.sp", "bench_networks.sp"))
    operating_low = read_values(runs.path("operating_point_low.txt"), ["gate_v", "source_v", "drain_current_a"])
    _, (s11_low, s21_low, s12_low, s22_low) = read_complex(runs.path("transistor_s_low.txt"), 4)
    s_low = s_matrix(s11_low, s21_low, s12_low, s22_low)
    at_low = index_at(frequency, LOW_BAND_FREQUENCY_HZ)
    parameters.update(transistor_figures("transistor_low", operating_low, s_low, at_low))
    parameters.update({"transistor_low.gate_v": operating_low["gate_v"],
                       "transistor_low.source_v": operating_low["source_v"]})

    # band switch in each state, at the levels of its own lna run
    levels = {"off": (gate_v, operating["source_v"]), "on": (operating_low["gate_v"], operating_low["source_v"])}
    for state in BAND_STATES:
        band = band_admittance(runs, state, *levels[state])
        parameters.update({f"band_{state}.y_real": band.real.tolist(), f"band_{state}.y_imag": band.imag.tolist()})
    parameters.update({
        "cascode.gate_v": gate_v,
        "cascode.cascode_gate_v": operating["cascode_gate_v"],
        "cascode.drain_v": operating["drain_v"],
        "cascode.drain_current_a": operating["drain_current_a"],
        "cascode.source_v": operating["source_v"],
    })
    parameters.update(transistor_figures("transistor", None, s, at))

    # cascode alone
    runs.run("cascode", "port admittances of the cascode at the lna's operating point",
             cascode_admittance_deck(gate_v, operating["drain_v"],
                                     operating["source_v"]),
             ("cascode_op.txt", "cascode_g.txt", "cascode_d.txt", "cascode_out.txt", "cascode_s.txt"))
    cell_current = read_values(runs.path("cascode_op.txt"), ["cell_current_a"])["cell_current_a"]
    check_same_current(cell_current, operating["drain_current_a"])
    columns = []
    for drive in CASCODE_PORTS:
        _, currents = read_complex(runs.path(f"cascode_{drive}.txt"), 4)
        columns.append(np.stack(currents, axis=-1))
    admittance = admittance_from_currents(np.stack(columns, axis=-1))
    parameters.update({
        "cascode.cell_drain_current_a": cell_current,
        "cascode.y_real": admittance.real.tolist(),
        "cascode.y_imag": admittance.imag.tolist(),
    })

    runs.run("cascode_noise", "drain noise current of the cascode",
             cascode_noise_deck(gate_v, operating["drain_v"], operating["source_v"],
                                cell_current),
             ("cascode_noise.txt",))
    table = read_table(runs.path("cascode_noise.txt"), 2)
    check_grid(table[:, 0])
    noise = noise_current_from_sense(table[:, 1], SENSE_OHM, admittance[:, 1, 1])
    parameters["cascode.drain_noise_a2_hz"] = noise.tolist()

    # protection, bias and output protection
    runs.run("protection", "admittance of esd_rfin with the stack well", protection_deck(gate_v),
             ("protection.txt",), ("wiring.sp",))
    _, (current,) = read_complex(runs.path("protection.txt"), 1)
    protection = admittance_from_currents(current)
    parameters.update({"protection.y_real": protection.real.tolist(),
                       "protection.y_imag": protection.imag.tolist()})

    runs.run("bias", "admittance of the bias block at vg", bias_deck(gate_v), ("bias.txt", "bias_dc.txt"))
    _, (current,) = read_complex(runs.path("bias.txt"), 1)
    bias = admittance_from_currents(current)
    table = read_table(runs.path("bias_dc.txt"), 2)
    if len(table) != 3:
        raise MeasurementError(f"bias_dc.txt: {len(table)} points, expected 3")
    parameters.update({"bias.y_real": bias.real.tolist(), "bias.y_imag": bias.imag.tolist(),
                       "bias.dc_resistance_ohm": dc_resistance(table[:, 0], -table[:, 1])})

    runs.run("supply", "admittance of the decap and the clamp on vdd", supply_deck(), ("supply.txt",))
    _, (current,) = read_complex(runs.path("supply.txt"), 1)
    supply = admittance_from_currents(current)
    parameters.update({"supply.y_real": supply.real.tolist(), "supply.y_imag": supply.imag.tolist()})

    runs.run("output_protection", "admittance of esd_rfout", output_protection_deck(),
             ("output_protection.txt",))
    _, (current,) = read_complex(runs.path("output_protection.txt"), 1)
    output = admittance_from_currents(current)
    parameters.update({"output_protection.y_real": output.real.tolist(),
                       "output_protection.y_imag": output.imag.tolist()})

    # protection i-v
    runs.run("protection_iv", "dc current into esd_rfin with the stack well", protection_iv_deck(),
             ("protection_iv.txt",), ("wiring.sp",))
    table = read_table(runs.path("protection_iv.txt"), 2)
    sweep = np.arange(PROTECTION_SWEEP_START_V, PROTECTION_SWEEP_STOP_V + PROTECTION_SWEEP_STEP_V/2,
                      PROTECTION_SWEEP_STEP_V)
    check_grid(table[:, 0], sweep)
    parameters.update({"protection_iv.voltage_v": table[:, 0].tolist(),
                       "protection_iv.current_a": (-table[:, 1]).tolist()})

    # supply clamp
    runs.run("clamp", "turn-on delay of esd_clamp", clamp_deck(), ("clamp.txt",))
    table = read_table(runs.path("clamp.txt"), 3)
    delay, peak = turn_on_delay(table[:, 0], table[:, 1], table[:, 2])
    if table[-1, 2] < peak/2:
        raise MeasurementError(f"the clamp's current falls to {table[-1, 2]:.4g} A from a peak of {peak:.4g} A, "
                               "so its peak is the supply edge's charge and the clamp did not fire")
    parameters["clamp.delay_s"] = delay

    parameters.update(read_passives())
    # the protection's blocker runs take some five cpu minutes a corner; the small-signal figures need none
    if blocker_levels_dbm:
        large_signal_parameters(runs, parameters, blocker_levels_dbm)
    if seconds is not None:
        seconds.update(runs.seconds)
    return parameters


def figures(parameters):
    frequency = np.asarray(parameters["frequency_hz"])
    at = index_at(frequency, FIGURE_FREQUENCY_HZ)
    omega = 2*math.pi*frequency[at]
    y = np.asarray(parameters["cascode.y_real"][at]) + 1j*np.asarray(parameters["cascode.y_imag"][at])
    protection = parameters["protection.y_real"][at] + 1j*parameters["protection.y_imag"][at]
    cout = -y[1, 2].imag/omega
    return {
        "gate_v": parameters["cascode.gate_v"],
        "drain_ma": parameters["cascode.drain_current_a"]*1e3,
        "cell_drain_ma": parameters["cascode.cell_drain_current_a"]*1e3,
        "gm_ms": y[1, 0].real*1e3,
        "gate_cap_ff": y[0, 0].imag/omega*1e15,
        "cout_ff": cout*1e15,
        "cd_ff": y[1, 1].imag/omega*1e15 - cout*1e15,
        "drain_noise_pa_rthz": math.sqrt(parameters["cascode.drain_noise_a2_hz"][at])*1e12,
        "protection_cap_ff": protection.imag/omega*1e15,
        "protection_g_us": protection.real*1e6,
        "bias_dc_kohm": parameters["bias.dc_resistance_ohm"]*1e-3,
        "clamp_delay_ns": parameters["clamp.delay_s"]*1e9,
        "transistor_s21_db": parameters["transistor.s21_db"],
        "transistor_s11_db": parameters["transistor.s11_db"],
    }


def environment_parameters(seconds=None, blocker_levels_dbm=BLOCKER_LEVELS_DBM):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    return block_parameters(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                            float(os.environ["SIGNOFF_TEMP"]), seconds, blocker_levels_dbm)


def main():
    seconds = {}
    try:
        parameters = environment_parameters(seconds)
        printed = figures(parameters)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    for name, value in seconds.items():
        print(f"run {name}: {value:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

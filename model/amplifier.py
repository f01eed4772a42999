import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np
import skrf
from scipy import optimize

BOLTZMANN = 1.380649e-23
ELECTRON_CHARGE = 1.602176634e-19
REFERENCE_KELVIN = 290.0
PORT_OHM = 50.0
CENTRE_HZ = 2.65e9
INTERFERER_HZ = 2.5e9
INTERFERER_LEVELS_DBM = tuple(range(0, 32))
CYCLE_POINTS = 1024

SCALAR_KEYS = (
    "vdd_v", "temp_c",
    "cascode.gate_v", "cascode.cascode_gate_v", "cascode.drain_v", "cascode.drain_current_a",
    "bias.dc_resistance_ohm", "clamp.delay_s",
    "passives.cdc_f", "passives.lg_h", "passives.lg_q", "passives.ls_h", "passives.ld_h",
    "passives.onchip_q", "passives.q_frequency_hz", "passives.feed_h", "passives.feed_ohm",
)
POSITIVE_KEYS = (
    "passives.cdc_f", "passives.lg_h", "passives.lg_q", "passives.ls_h", "passives.ld_h",
    "passives.onchip_q", "passives.q_frequency_hz",
)
# shape of each complex table after its frequency axis
COMPLEX_TABLES = {
    "cascode.y": (4, 4),
    "protection.y": (),
    "bias.y": (),
    "output_protection.y": (),
    "supply.y": (),
}


@dataclasses.dataclass(frozen=True)
class Tables:
    corner: str
    temp_k: float
    frequency_hz: np.ndarray
    cascode_y: np.ndarray
    drain_noise_a2_hz: np.ndarray
    protection_y: np.ndarray
    bias_y: np.ndarray
    output_protection_y: np.ndarray
    supply_y: np.ndarray
    iv_voltage_v: np.ndarray
    iv_current_a: np.ndarray
    gate_v: float
    bias_resistance_ohm: float
    clamp_delay_s: float
    cdc_f: float
    lg_h: float
    lg_ohm: float
    ls_h: float
    ls_ohm: float
    ld_h: float
    ld_ohm: float
    feed_h: float
    feed_ohm: float

    def at(self, name, frequency_hz):
        table = getattr(self, name)
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        flat = table.reshape(len(self.frequency_hz), -1)
        columns = [np.interp(frequency_hz, self.frequency_hz, flat[:, k].real) for k in range(flat.shape[1])]
        if np.iscomplexobj(table):
            columns = [column + 1j * np.interp(frequency_hz, self.frequency_hz, flat[:, k].imag)
                       for k, column in enumerate(columns)]
        return np.stack(columns, axis=-1).reshape(frequency_hz.shape + table.shape[1:])


@dataclasses.dataclass(frozen=True)
class Stage:
    cgs_f: float
    cgx_f: float
    cs_f: float
    gmb_s: float
    gm_s: float
    tau_s: float
    cgd_f: float
    gout_s: float
    cout_f: float
    cd_f: float
    cx_f: float
    gamma: float

    def admittance(self, omega):
        """Common-source Y of M1 and M2 (gate, drain), shape [frequency][2][2], Cd not included."""
        omega = np.asarray(omega, dtype=float)
        y = np.empty(omega.shape + (2, 2), dtype=complex)
        y[..., 0, 0] = 1j * omega * self.cgs_f
        y[..., 0, 1] = -1j * omega * self.cgd_f
        y[..., 1, 0] = self.gm_s * np.exp(-1j * omega * self.tau_s)
        y[..., 1, 1] = self.gout_s
        return y

    def degenerated(self, omega, ls_impedance):
        """Y of the stage with Ls in its source, and Cgx, Cs and Cd to ground, shape [frequency][2][2]."""
        y = self.admittance(omega)
        source = 1 / ls_impedance + 1j * omega * self.cs_f
        # Z' = Z + Z_Ls [[1, 1], [1, 1]], written in Y by the Sherman-Morrison identity because
        # a stage without Cgd and output conductance has no Z. the bulk sits at ground, so the
        # body effect adds gmb from s to the drain current
        column = y.sum(axis=2, keepdims=True)
        column[:, 1, 0] += self.gmb_s
        row = y.sum(axis=1, keepdims=True)
        total = y.sum(axis=(1, 2))[:, None, None] + self.gmb_s + source[:, None, None]
        degenerated = y - column * row / total
        # cd is m2's drain junction and the load wiring, so it returns to ground and not through ls
        degenerated[:, 1, 1] += 1j * omega * self.cd_f
        degenerated[:, 0, 0] += 1j * omega * self.cgx_f
        return degenerated


def _lookup(parameters, key):
    if key in parameters:
        return parameters[key]
    node = parameters
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ValueError(f"model parameter '{key}' is missing")
        node = node[part]
    return node


def _finite_array(parameters, key, dtype=float):
    raw = _lookup(parameters, key)
    try:
        values = np.asarray(raw, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise ValueError(f"model parameter '{key}' is not numeric: {error}") from error
    if not np.all(np.isfinite(values)):
        raise ValueError(f"model parameter '{key}' holds NaN or infinite values")
    return values


def _complex_table(parameters, key, points, shape):
    real = _finite_array(parameters, key + "_real")
    imag = _finite_array(parameters, key + "_imag")
    expected = (points,) + shape
    for part, values in (("_real", real), ("_imag", imag)):
        if values.shape != expected:
            raise ValueError(f"model parameter '{key}{part}' has shape {values.shape}, "
                             f"the frequency grid needs {expected}")
    return real + 1j * imag


def check_parameters(parameters):
    """Validate the parameter dictionary and return its tables as arrays (Tables)."""
    if isinstance(parameters, Tables):
        return parameters
    if not isinstance(parameters, dict):
        raise ValueError("model parameters must be a dictionary")

    scalars = {}
    for key in SCALAR_KEYS:
        values = _finite_array(parameters, key)
        if values.shape != ():
            raise ValueError(f"model parameter '{key}' must be a single number")
        scalars[key] = float(values)
    for key in POSITIVE_KEYS:
        if scalars[key] <= 0:
            raise ValueError(f"model parameter '{key}' must be positive, not {scalars[key]}")
    if scalars["passives.feed_h"] < 0 or scalars["passives.feed_ohm"] < 0:
        raise ValueError("model parameters 'passives.feed_h' and 'passives.feed_ohm' must not be negative")
    if scalars["bias.dc_resistance_ohm"] < 0 or scalars["clamp.delay_s"] < 0:
        raise ValueError("model parameters 'bias.dc_resistance_ohm' and 'clamp.delay_s' "
                         "must not be negative")
    temp_k = scalars["temp_c"] + 273.15
    if temp_k <= 0:
        raise ValueError(f"model parameter 'temp_c' is below absolute zero: {scalars['temp_c']}")

    frequency_hz = _finite_array(parameters, "frequency_hz")
    if frequency_hz.ndim != 1 or len(frequency_hz) < 2:
        raise ValueError("model parameter 'frequency_hz' must be a list of at least two frequencies")
    if np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("model parameter 'frequency_hz' is not strictly increasing")
    for needed in (CENTRE_HZ, INTERFERER_HZ):
        if not frequency_hz[0] <= needed <= frequency_hz[-1]:
            raise ValueError(f"model parameter 'frequency_hz' does not reach {needed / 1e9:g} GHz")

    points = len(frequency_hz)
    tables = {key: _complex_table(parameters, key, points, shape) for key, shape in COMPLEX_TABLES.items()}
    drain_noise = _finite_array(parameters, "cascode.drain_noise_a2_hz")
    if drain_noise.shape != (points,):
        raise ValueError(f"model parameter 'cascode.drain_noise_a2_hz' has shape {drain_noise.shape}, "
                         f"the frequency grid needs ({points},)")
    if np.any(drain_noise < 0):
        raise ValueError("model parameter 'cascode.drain_noise_a2_hz' is negative")

    voltage = _finite_array(parameters, "protection_iv.voltage_v")
    current = _finite_array(parameters, "protection_iv.current_a")
    if voltage.ndim != 1 or len(voltage) < 3 or current.shape != voltage.shape:
        raise ValueError("model parameters 'protection_iv.voltage_v' and 'protection_iv.current_a' "
                         "must be lists of the same length, at least three points")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("model parameter 'protection_iv.voltage_v' is not strictly increasing")

    corner = _lookup(parameters, "corner")
    q_omega = 2 * math.pi * scalars["passives.q_frequency_hz"]
    return Tables(
        corner=str(corner),
        temp_k=temp_k,
        frequency_hz=frequency_hz,
        cascode_y=tables["cascode.y"],
        drain_noise_a2_hz=drain_noise,
        protection_y=tables["protection.y"],
        bias_y=tables["bias.y"],
        output_protection_y=tables["output_protection.y"],
        supply_y=tables["supply.y"],
        iv_voltage_v=voltage,
        iv_current_a=current,
        gate_v=scalars["cascode.gate_v"],
        bias_resistance_ohm=scalars["bias.dc_resistance_ohm"],
        clamp_delay_s=scalars["clamp.delay_s"],
        cdc_f=scalars["passives.cdc_f"],
        lg_h=scalars["passives.lg_h"],
        lg_ohm=q_omega * scalars["passives.lg_h"] / scalars["passives.lg_q"],
        ls_h=scalars["passives.ls_h"],
        ls_ohm=q_omega * scalars["passives.ls_h"] / scalars["passives.onchip_q"],
        ld_h=scalars["passives.ld_h"],
        ld_ohm=q_omega * scalars["passives.ld_h"] / scalars["passives.onchip_q"],
        feed_h=scalars["passives.feed_h"],
        feed_ohm=scalars["passives.feed_ohm"],
    )


def _frequency_grid(tables, frequency_hz):
    if frequency_hz is None:
        return tables.frequency_hz.copy()
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if frequency_hz.ndim != 1 or not np.all(np.isfinite(frequency_hz)):
        raise ValueError("the model's frequency grid must be a finite list")
    if np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("the model's frequency grid is not strictly increasing")
    low, high = tables.frequency_hz[0], tables.frequency_hz[-1]
    if frequency_hz[0] < low or frequency_hz[-1] > high:
        raise ValueError(f"the model's frequency grid leaves the block tables' {low / 1e9:g} "
                         f"to {high / 1e9:g} GHz")
    return frequency_hz


def stage_parameters(parameters):
    """M1 and M2 as seen from the cascode's port admittances at 2.65 GHz (Stage)."""
    tables = check_parameters(parameters)
    omega0 = 2 * math.pi * CENTRE_HZ
    y = tables.at("cascode_y", CENTRE_HZ)
    g, d, out, s = 0, 1, 2, 3
    cgs = -y[g, s].imag / omega0

    cout = -y[d, out].imag / omega0
    gm = abs(y[d, g])
    if gm <= 0:
        raise ValueError("the cascode's transadmittance Y_dg is zero at 2.65 GHz")
    noise = float(tables.at("drain_noise_a2_hz", CENTRE_HZ))
    return Stage(
        cgs_f=cgs,
        # the rest of the gate's capacitance (wiring, gate to bulk, cgd's miller share) and the
        # source's junctions return to ground, not through ls
        cgx_f=y[g, g].imag / omega0 - cgs,
        cs_f=y[s, :].sum().imag / omega0,
        gmb_s=-y[d, :].sum().real,
        gm_s=gm,
        tau_s=-np.angle(y[d, g]) / omega0,
        cgd_f=-y[g, d].imag / omega0,
        gout_s=y[d, d].real,
        cout_f=cout,
        cd_f=y[d, d].imag / omega0 - cout,
        cx_f=y[out, out].imag / omega0 - cout,
        gamma=noise / (4 * BOLTZMANN * tables.temp_k * gm),
    )


def input_match(parameters):
    """Equations (1) and (2) of the input match: rs_ohm, f0_hz, omega_t_rad_s, ctotal_f."""
    # M.-S. Kim and H. Jhon, "An ESD and Interference-Robust Protection Circuit for Cascode
    # Low-Noise Amplifier in CMOS-SOI Technology", Section III, equations (1) and (2)
    tables = check_parameters(parameters)
    stage = stage_parameters(tables)
    omega0 = 2 * math.pi * CENTRE_HZ
    # the gate's capacitance to ground acts on the match as the protection's does
    ctotal = tables.at("protection_y", CENTRE_HZ).imag / omega0 + stage.cgx_f
    omega_t = stage.gm_s / stage.cgs_f
    rs = (stage.cgs_f / (stage.cgs_f + ctotal)) ** 2 * tables.ls_h * omega_t
    f0 = 1 / (2 * math.pi * math.sqrt((tables.lg_h + tables.ls_h) * (stage.cgs_f + ctotal)))
    return {"rs_ohm": rs, "f0_hz": f0, "omega_t_rad_s": omega_t, "ctotal_f": ctotal}


def _supply_impedance(tables, frequency_hz):
    """The vdd node that ld returns to: decap and clamp beside the supply feed."""
    omega = 2 * np.pi * np.asarray(frequency_hz)
    feed = tables.feed_ohm + 1j * omega * tables.feed_h
    return 1 / (tables.at("supply_y", frequency_hz) + 1 / feed)


def _degenerated_stage(stage, tables, frequency, omega):
    network = skrf.Network(frequency=frequency, s=np.zeros((len(omega), 2, 2)), z0=PORT_OHM)
    network.y = stage.degenerated(omega, tables.ls_ohm + 1j * omega * tables.ls_h)
    return network


def _shunt(media, admittance):
    reflection = (1 - admittance * PORT_OHM) / (1 + admittance * PORT_OHM)
    return media.shunt(media.load(reflection))


def _sections(tables, stage, frequency_hz, rfin_extra_s=0.0):
    frequency = skrf.Frequency.from_f(frequency_hz, unit="hz")
    media = skrf.media.DefinedGammaZ0(frequency, z0=PORT_OHM)
    omega = 2 * np.pi * frequency_hz

    source_side = (media.capacitor(tables.cdc_f) ** media.inductor(tables.lg_h)
                   ** media.resistor(tables.lg_ohm))
    rfin = tables.at("protection_y", frequency_hz) + tables.at("bias_y", frequency_hz) + rfin_extra_s
    rfin_shunt = _shunt(media, rfin)

    supply = _supply_impedance(tables, frequency_hz)
    drain_shunt = media.shunt(media.inductor(tables.ld_h) ** media.resistor(tables.ld_ohm)
                              ** media.load((supply - PORT_OHM) / (supply + PORT_OHM)))
    rfout = 1j * omega * stage.cx_f + tables.at("output_protection_y", frequency_hz)
    gate_side = (_degenerated_stage(stage, tables, frequency, omega) ** drain_shunt
                 ** media.capacitor(stage.cout_f) ** _shunt(media, rfout))
    return source_side, rfin_shunt, gate_side


def s_parameters(parameters, frequency_hz=None, rfin_extra_s=0.0):
    """Small-signal network from the 50 ohm source to the 50 ohm load (2-port skrf.Network)."""
    tables = check_parameters(parameters)
    frequency_hz = _frequency_grid(tables, frequency_hz)
    source_side, rfin_shunt, gate_side = _sections(tables, stage_parameters(tables), frequency_hz,
                                                   rfin_extra_s)
    network = source_side ** rfin_shunt ** gate_side
    network.name = f"stoutinput_model_{tables.corner}"
    return network


def input_impedance(parameters, frequency_hz=None):
    """Impedance into rfin, protection and bias included, with rfout on 50 ohm."""
    tables = check_parameters(parameters)
    frequency_hz = _frequency_grid(tables, frequency_hz)
    _, rfin_shunt, gate_side = _sections(tables, stage_parameters(tables), frequency_hz)
    reflection = (rfin_shunt ** gate_side).s[:, 0, 0]
    return PORT_OHM * (1 + reflection) / (1 - reflection)


def _gate_admittance(tables, stage, frequency_hz):
    _, _, gate_side = _sections(tables, stage, np.atleast_1d(frequency_hz))
    reflection = gate_side.s[:, 0, 0]
    return (1 - reflection) / (PORT_OHM * (1 + reflection))


def _nodal_solution(tables, stage, frequency_hz, rfin_extra_s=0.0):
    omega = 2 * np.pi * frequency_hz
    count = len(frequency_hz)
    g, s, d, out = range(4)
    matrix = np.zeros((count, 4, 4), dtype=complex)

    def between(a, b, admittance):
        matrix[:, a, a] += admittance
        if b is not None:
            matrix[:, b, b] += admittance
            matrix[:, a, b] -= admittance
            matrix[:, b, a] -= admittance

    # intrinsic stage, common terminal at s
    y = stage.admittance(omega)
    terminals = (g, d)
    for row in range(2):
        for column in range(2):
            matrix[:, terminals[row], terminals[column]] += y[:, row, column]
            matrix[:, terminals[row], s] -= y[:, row, column]
            matrix[:, s, terminals[column]] -= y[:, row, column]
            matrix[:, s, s] += y[:, row, column]

    # passive branches
    source_branch = (PORT_OHM + 1 / (1j * omega * tables.cdc_f) + 1j * omega * tables.lg_h
                     + tables.lg_ohm)
    ls_branch = tables.ls_ohm + 1j * omega * tables.ls_h
    supply = _supply_impedance(tables, frequency_hz)
    ld_branch = tables.ld_ohm + 1j * omega * tables.ld_h + supply
    blocks = tables.at("protection_y", frequency_hz) + tables.at("bias_y", frequency_hz)
    between(g, None, 1 / source_branch + blocks + rfin_extra_s + 1j * omega * stage.cgx_f)
    between(s, None, 1 / ls_branch + 1j * omega * stage.cs_f)
    matrix[:, d, s] -= stage.gmb_s
    matrix[:, s, s] += stage.gmb_s
    between(d, None, 1 / ld_branch + 1j * omega * stage.cd_f)
    between(d, out, 1j * omega * stage.cout_f)
    between(out, None, 1j * omega * stage.cx_f + tables.at("output_protection_y", frequency_hz)
            + 1 / PORT_OHM)

    transfer = np.linalg.inv(matrix)[:, out, :]
    return transfer, source_branch, ls_branch, ld_branch, blocks, supply


def noise_figure_db(parameters, frequency_hz=None, rfin_extra_s=0.0, rfin_extra_noise_a2_hz=0.0):
    """Noise figure in dB on the grid, source share at exactly 290 K, load noiseless."""
    tables = check_parameters(parameters)
    frequency_hz = _frequency_grid(tables, frequency_hz)
    stage = stage_parameters(tables)
    transfer, source_branch, ls_branch, ld_branch, blocks, supply = _nodal_solution(
        tables, stage, frequency_hz, rfin_extra_s)
    g, s, d, _ = range(4)
    four_kt = 4 * BOLTZMANN * tables.temp_k
    gate_transfer = np.abs(transfer[:, g]) ** 2

    source = 4 * BOLTZMANN * REFERENCE_KELVIN * PORT_OHM / np.abs(source_branch) ** 2 * gate_transfer

    # a slightly negative real part from the simulator is taken as noiseless
    rfin_noise = four_kt * np.clip(blocks.real, 0, None) + rfin_extra_noise_a2_hz
    added = (four_kt * tables.lg_ohm / np.abs(source_branch) ** 2 + rfin_noise) * gate_transfer
    added += four_kt * tables.ls_ohm / np.abs(ls_branch) ** 2 * np.abs(transfer[:, s]) ** 2
    ld_loss = tables.ld_ohm + np.clip(supply.real, 0, None)
    added += four_kt * ld_loss / np.abs(ld_branch) ** 2 * np.abs(transfer[:, d]) ** 2
    # induced gate noise is not modelled, only the channel's drain noise
    added += four_kt * stage.gamma * stage.gm_s * np.abs(transfer[:, s] - transfer[:, d]) ** 2
    return 10 * np.log10(1 + added / source)


def nodal_s21(parameters, frequency_hz=None):
    """S21 from the nodal equations that the noise figure uses, a cross-check of the network."""
    tables = check_parameters(parameters)
    frequency_hz = _frequency_grid(tables, frequency_hz)
    transfer, source_branch, *_ = _nodal_solution(tables, stage_parameters(tables), frequency_hz)
    return 2 * transfer[:, 0] / source_branch


def _iv_curve(voltage_v, current_a):
    voltage_v = np.asarray(voltage_v, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    slope = np.gradient(current_a, voltage_v)
    low_slope = (current_a[1] - current_a[0]) / (voltage_v[1] - voltage_v[0])
    high_slope = (current_a[-1] - current_a[-2]) / (voltage_v[-1] - voltage_v[-2])

    # beyond the table the series resistances dominate, so the end segments are extended
    def current(v):
        inside = np.interp(v, voltage_v, current_a)
        inside = np.where(v < voltage_v[0], current_a[0] + low_slope * (v - voltage_v[0]), inside)
        return np.where(v > voltage_v[-1], current_a[-1] + high_slope * (v - voltage_v[-1]), inside)

    def conductance(v):
        inside = np.interp(v, voltage_v, slope)
        inside = np.where(v < voltage_v[0], low_slope, inside)
        return np.where(v > voltage_v[-1], high_slope, inside)

    return current, conductance


def describing_function(voltage_v, current_a, amplitude_v, offset_v, points=CYCLE_POINTS,
                        thermal_v=BOLTZMANN * 300.15 / ELECTRON_CHARGE):
    """Large-signal figures of an I-V under V0 + A cos t: g1_s, i0_a, gavg_s, mean_abs_a, noise_a2_hz."""
    current, conductance = _iv_curve(voltage_v, current_a)
    phase = 2 * np.pi * np.arange(points) / points
    v = offset_v + amplitude_v * np.cos(phase)
    i = current(v)
    slope = np.clip(conductance(v), 0, None)

    # the junction's shot noise reaches the terminal through the divider of its own resistance
    # (ideality 1) and the cards' series resistance, which adds its thermal noise: 2 q I at a
    # low current, 4 k T / Rs once Rs carries the current
    junction = thermal_v / np.maximum(np.abs(i), 1e-30)
    share = np.clip(slope * junction, 0, 1)
    noise = (2 * ELECTRON_CHARGE * np.abs(i) * share ** 2
             + 4 * ELECTRON_CHARGE * thermal_v * slope * (1 - share))
    if amplitude_v > 0:
        g1 = 2 * np.mean(i * np.cos(phase)) / amplitude_v
    else:
        g1 = float(conductance(np.array(offset_v)))
    return {
        "g1_s": float(g1),
        "i0_a": float(np.mean(i)),
        "gavg_s": float(np.mean(conductance(v))),
        "mean_abs_a": float(np.mean(np.abs(i))),
        "noise_a2_hz": float(np.mean(noise)),
    }


def _bracket_root(function, start, step):
    low, high = start - step, start + step
    for _ in range(60):
        below, above = function(low) < 0, function(high) > 0
        if below and above:
            return low, high
        if not below:
            low -= step
        if not above:
            high += step
        step *= 2
    raise RuntimeError("the interferer's bias point could not be bracketed")


def _solve_level(tables, emf_v, drive_ohm, linear_s):
    voltage, current = tables.iv_voltage_v, tables.iv_current_a

    def offset_for(amplitude):
        def balance(offset):
            mean = describing_function(voltage, current, amplitude, offset)["i0_a"]
            return offset - tables.gate_v + tables.bias_resistance_ohm * mean
        low, high = _bracket_root(balance, tables.gate_v, 0.5)
        return optimize.brentq(balance, low, high, xtol=1e-9, rtol=1e-12)

    def mismatch(amplitude):
        offset = offset_for(amplitude)
        g1 = describing_function(voltage, current, amplitude, offset)["g1_s"]
        return amplitude * abs(1 + drive_ohm * (linear_s + g1)) - emf_v

    # a passive shunt only lowers rfin, so the linear amplitude bounds the solution from above
    ceiling = emf_v / abs(1 + drive_ohm * linear_s)
    for _ in range(60):
        if mismatch(ceiling) >= 0:
            break
        ceiling *= 2
    else:
        raise RuntimeError(f"the interferer's amplitude could not be bracketed at {emf_v:.4g} V "
                           "of source EMF")
    # the lowest root is the branch that a rising interferer follows
    trial = np.geomspace(ceiling * 1e-6, ceiling, 49)
    values = [mismatch(a) for a in trial]
    first = next(k for k, value in enumerate(values) if value >= 0)
    low = trial[first - 1] if first > 0 else 0.0
    amplitude = optimize.brentq(mismatch, low, trial[first], xtol=1e-12, rtol=1e-12)
    offset = offset_for(amplitude)

    large_signal = describing_function(voltage, current, amplitude, offset,
                                       thermal_v=BOLTZMANN * tables.temp_k / ELECTRON_CHARGE)
    residual_ac = amplitude * abs(1 + drive_ohm * (linear_s + large_signal["g1_s"])) - emf_v
    residual_dc = offset - tables.gate_v + tables.bias_resistance_ohm * large_signal["i0_a"]
    if abs(residual_ac) > 1e-6 * emf_v or abs(residual_dc) > 1e-6:
        raise RuntimeError(f"the interferer did not converge at {emf_v:.4g} V of source EMF")
    return amplitude, offset, large_signal


def interferer(parameters, levels_dbm=INTERFERER_LEVELS_DBM):
    """One row a level of the 2.5 GHz interferer (list of dicts)."""
    tables = check_parameters(parameters)
    stage = stage_parameters(tables)
    omega = 2 * math.pi * INTERFERER_HZ
    period = 1 / INTERFERER_HZ

    drive_ohm = PORT_OHM + 1 / (1j * omega * tables.cdc_f) + 1j * omega * tables.lg_h + tables.lg_ohm
    _, bias_slope = _iv_curve(tables.iv_voltage_v, tables.iv_current_a)
    # the protection's table already holds its small-signal conductance at the bias, which G1 replaces
    linear_s = (tables.at("protection_y", INTERFERER_HZ) - float(bias_slope(np.array(tables.gate_v)))
                + tables.at("bias_y", INTERFERER_HZ)
                + _gate_admittance(tables, stage, INTERFERER_HZ)[0])

    # m1's own large-signal behaviour is not modelled, the stage stays at its small-signal point
    rows = []
    for level in levels_dbm:
        emf = math.sqrt(8 * PORT_OHM * 1e-3 * 10 ** (level / 10))
        amplitude, offset, large_signal = _solve_level(tables, emf, drive_ohm, linear_s)
        extra = large_signal["gavg_s"] - float(bias_slope(np.array(tables.gate_v)))
        network = s_parameters(tables, [CENTRE_HZ], rfin_extra_s=extra)
        nf = noise_figure_db(tables, [CENTRE_HZ], rfin_extra_s=extra,
                             rfin_extra_noise_a2_hz=large_signal["noise_a2_hz"])
        rows.append({
            "level_dbm": float(level),
            "emf_v": emf,
            "amplitude_v": amplitude,
            "offset_v": offset,
            "peak_v": offset + amplitude,
            "trough_v": offset - amplitude,
            "g1_s": large_signal["g1_s"],
            "gavg_s": large_signal["gavg_s"],
            "mean_current_a": large_signal["i0_a"],
            "s21_db": _db(network.s[0, 1, 0]),
            "s11_db": _db(network.s[0, 0, 0]),
            "nf_db": float(nf[0]),
            "period_s": period,
            "clamp_delay_s": tables.clamp_delay_s,
            # a clamp slower than a quarter period cannot follow the tone, so the upper diode feeds
            # the rail that the decap holds, as in the I-V taken with vdd held
            "clamp_follows": tables.clamp_delay_s <= period / 4,
        })
    return rows


def interferer_worst(rows):
    """Largest rfin peak and least S21 over the levels, each with its level."""
    if not rows:
        raise ValueError("no interferer levels to judge")
    for row in rows:
        for key in ("level_dbm", "peak_v", "s21_db", "nf_db"):
            if key not in row or not math.isfinite(row[key]):
                raise ValueError(f"interferer row lacks a finite '{key}'")
    peak = max(rows, key=lambda row: row["peak_v"])
    gain = min(rows, key=lambda row: row["s21_db"])
    noise = max(rows, key=lambda row: row["nf_db"])
    return {
        "peak_v": peak["peak_v"], "peak_level_dbm": peak["level_dbm"],
        "s21_least_db": gain["s21_db"], "s21_least_level_dbm": gain["level_dbm"],
        "nf_most_db": noise["nf_db"], "nf_most_level_dbm": noise["level_dbm"],
    }


def _db(ratio):
    return float(20 * np.log10(abs(ratio)))


def figures(parameters):
    """The model's figures at 2.65 GHz (dict of floats)."""
    tables = check_parameters(parameters)
    network = s_parameters(tables, [CENTRE_HZ])
    match = input_match(tables)
    return {
        "s21_db": _db(network.s[0, 1, 0]),
        "s11_db": _db(network.s[0, 0, 0]),
        "nf_db": float(noise_figure_db(tables, [CENTRE_HZ])[0]),
        "rs_ohm": match["rs_ohm"],
        "f0_hz": match["f0_hz"],
    }


def write_touchstone(parameters, folder, frequency_hz=None):
    """Write the small-signal network as NAME.s2p into folder and return its path."""
    network = s_parameters(parameters, frequency_hz)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(network.name, dir=folder, skrf_comment=False)
    path = folder / f"{network.name}.s2p"
    if not path.is_file():
        raise RuntimeError(f"scikit-rf wrote no {path}")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="stoutinput model from a parameter file (json)")
    parser.add_argument("parameters", type=pathlib.Path)
    parser.add_argument("--touchstone", type=pathlib.Path)
    parser.add_argument("--interferer", action="store_true")
    arguments = parser.parse_args(argv)

    parameters = json.loads(arguments.parameters.read_text())
    stage = stage_parameters(parameters)
    for name, value in dataclasses.asdict(stage).items():
        print(f"{name} = {value:.6g}")
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")
    if arguments.touchstone:
        print(f"touchstone = {write_touchstone(parameters, arguments.touchstone)}")
    if arguments.interferer:
        rows = interferer(parameters)
        for row in rows:
            print(" ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                           for key, value in row.items()))
        for name, value in interferer_worst(rows).items():
            print(f"interferer_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

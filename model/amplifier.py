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
LOW_BAND_HZ = 2.35e9
INTERFERER_HZ = 2.5e9
INTERFERER_LEVELS_DBM = tuple(range(0, 32))
CYCLE_POINTS = 1024
# steps of at most 3 dB from one blocker level to the next, a failed step halved
BLOCKER_STEPS = 200
BLOCKER_START_DBM = -40.0
BLOCKER_HARMONICS = 3
# the probe's sidebands fp + k fb that the blocker's harmonics in gm and gds couple
PROBE_SIDEBANDS = tuple(range(-4, 4))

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
    "band_off.y": (2, 2),
    "band_on.y": (2, 2),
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
    band_off_y: np.ndarray
    band_on_y: np.ndarray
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
    low_band: bool = False

    @property
    def band_y(self):
        """The band switch between g and s in the state that low_band selects, [frequency][2][2]."""
        return self.band_on_y if self.low_band else self.band_off_y

    def at(self, name, frequency_hz):
        """The table at each frequency, past the grid a conductance and capacitance held at its edge."""
        table = getattr(self, name)
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        edge = np.clip(frequency_hz, self.frequency_hz[0], self.frequency_hz[-1])
        flat = table.reshape(len(self.frequency_hz), -1)
        columns = [np.interp(edge, self.frequency_hz, flat[:, k].real) for k in range(flat.shape[1])]
        if np.iscomplexobj(table):
            columns = [column + 1j * np.interp(edge, self.frequency_hz, flat[:, k].imag) * frequency_hz / edge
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

    def degenerated(self, omega, ls_impedance, band=None):
        """Y of the stage with Ls in its source, and Cgx, Cs and Cd to ground, shape [frequency][2][2].

        band is a nodal admittance between g and s ([frequency][2][2], voltages to ground), which
        enters as the band switch does, across the gate and the source.
        """
        y = self.admittance(omega)
        source = 1 / ls_impedance + 1j * omega * self.cs_f
        # Z' = Z + Z_Ls [[1, 1], [1, 1]], written in Y by the Sherman-Morrison identity because
        # a stage without Cgd and output conductance has no Z. the bulk sits at ground, so the
        # body effect adds gmb from s to the drain current
        column = y.sum(axis=2, keepdims=True)
        column[:, 1, 0] += self.gmb_s
        row = y.sum(axis=1, keepdims=True)
        total = y.sum(axis=(1, 2))[:, None, None] + self.gmb_s + source[:, None, None]
        # column and row are minus the nodal entries to s, and total is the nodal entry at s
        if band is not None:
            column[:, 0, 0] -= band[:, 0, 1]
            row[:, 0, 0] -= band[:, 1, 0]
            total = total + band[:, 1, 1][:, None, None]
        degenerated = y - column * row / total
        if band is not None:
            degenerated[:, 0, 0] += band[:, 0, 0]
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
        band_off_y=tables["band_off.y"],
        band_on_y=tables["band_on.y"],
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


def band_state(parameters, low_band):
    """The model with the band switch in the state that low_band selects (Tables)."""
    return dataclasses.replace(check_parameters(parameters), low_band=bool(low_band))


def band_branch(tables, frequency_hz):
    """The band switch at one frequency as a branch from g to s and a capacitance from each to ground."""
    omega = 2 * math.pi * frequency_hz
    y = tables.at("band_y", frequency_hz)
    branch = -(y[0, 1] + y[1, 0]) / 2
    return {"branch_s": complex(branch), "branch_f": branch.imag / omega,
            "gate_ground_f": (y[0, 0] - branch).imag / omega, "source_ground_f": (y[1, 1] - branch).imag / omega}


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
    """Equations (1) and (2) of the input match: rs_ohm, f0_hz, omega_t_rad_s, ctotal_f, band_f."""
    # M.-S. Kim and H. Jhon, "An ESD and Interference-Robust Protection Circuit for Cascode
    # Low-Noise Amplifier in CMOS-SOI Technology", Section III, equations (1) and (2)
    tables = check_parameters(parameters)
    stage = stage_parameters(tables)
    omega0 = 2 * math.pi * CENTRE_HZ
    band = band_branch(tables, CENTRE_HZ)
    # the gate's capacitance to ground acts on the match as the protection's does
    ctotal = tables.at("protection_y", CENTRE_HZ).imag / omega0 + stage.cgx_f + band["gate_ground_f"]
    # the band's branch sits beside cgs and carries no gm, so the real part falls as gm ls / (cgs + cband)
    series = stage.cgs_f + band["branch_f"]
    omega_t = stage.gm_s / stage.cgs_f
    rs = (series / (series + ctotal)) ** 2 * tables.ls_h * stage.gm_s / series
    f0 = 1 / (2 * math.pi * math.sqrt((tables.lg_h + tables.ls_h) * (series + ctotal)))
    return {"rs_ohm": rs, "f0_hz": f0, "omega_t_rad_s": omega_t, "ctotal_f": ctotal, "band_f": band["branch_f"],
            "band_ground_f": band["gate_ground_f"]}


def _supply_impedance(tables, frequency_hz):
    """The vdd node that ld returns to: decap and clamp beside the supply feed."""
    omega = 2 * np.pi * np.asarray(frequency_hz)
    feed = tables.feed_ohm + 1j * omega * tables.feed_h
    return 1 / (tables.at("supply_y", frequency_hz) + 1 / feed)


def _degenerated_stage(stage, tables, frequency, omega):
    network = skrf.Network(frequency=frequency, s=np.zeros((len(omega), 2, 2)), z0=PORT_OHM)
    network.y = stage.degenerated(omega, tables.ls_ohm + 1j * omega * tables.ls_h, tables.at("band_y", frequency.f))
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


def s_parameters(parameters, frequency_hz=None, rfin_extra_s=0.0, stage=None):
    """Small-signal network from the 50 ohm source to the 50 ohm load (2-port skrf.Network)."""
    tables = check_parameters(parameters)
    frequency_hz = _frequency_grid(tables, frequency_hz)
    stage = stage_parameters(tables) if stage is None else stage
    source_side, rfin_shunt, gate_side = _sections(tables, stage, frequency_hz, rfin_extra_s)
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


def _nodal_matrix(tables, stage, frequency_hz, rfin_extra_s=0.0):
    """Nodal admittance matrix of g, s, d and out with the source's branch, [frequency][4][4]."""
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
    band = tables.at("band_y", frequency_hz)
    for row, node in enumerate((g, s)):
        for column, other in enumerate((g, s)):
            matrix[:, node, other] += band[:, row, column]

    return matrix, source_branch, ls_branch, ld_branch, blocks, supply


def _nodal_solution(tables, stage, frequency_hz, rfin_extra_s=0.0):
    matrix, *branches = _nodal_matrix(tables, stage, frequency_hz, rfin_extra_s)
    return (np.linalg.inv(matrix)[:, 3, :], *branches)


def noise_figure_db(parameters, frequency_hz=None, rfin_extra_s=0.0, rfin_extra_noise_a2_hz=0.0, stage=None):
    """Noise figure in dB on the grid, source share at exactly 290 K, load noiseless."""
    tables = check_parameters(parameters)
    frequency_hz = _frequency_grid(tables, frequency_hz)
    stage = stage_parameters(tables) if stage is None else stage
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
    # the band switch is passive, so its noise currents at g and s carry 4 k T times its hermitian part
    band = tables.at("band_y", frequency_hz)
    hermitian = (band + np.conj(band.swapaxes(-1, -2))) / 2
    pair = transfer[:, [g, s]]
    added += four_kt * np.clip(np.einsum("fi,fij,fj->f", pair, hermitian, np.conj(pair)).real, 0, None)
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


@dataclasses.dataclass(frozen=True)
class CascodeTable:
    """The cell's drain current against gate and drain voltage, its source held at source_v.

    Past the gate's range the current is held at the edge (cut off below, fully on above, where
    the drain sets the current). Past the drain's range it follows the edge's slope, which is a
    junction or a channel in triode there.
    """
    gate_v: np.ndarray
    drain_v: np.ndarray
    current_a: np.ndarray
    source_v: float

    def _bilinear(self, values, gate, drain):
        i = np.clip(np.searchsorted(self.gate_v, gate) - 1, 0, len(self.gate_v) - 2)
        j = np.clip(np.searchsorted(self.drain_v, drain) - 1, 0, len(self.drain_v) - 2)
        along_gate = (gate - self.gate_v[i]) / (self.gate_v[i + 1] - self.gate_v[i])
        along_drain = (drain - self.drain_v[j]) / (self.drain_v[j + 1] - self.drain_v[j])
        return ((1 - along_gate) * (1 - along_drain) * values[i, j] + along_gate * (1 - along_drain) * values[i + 1, j]
                + (1 - along_gate) * along_drain * values[i, j + 1] + along_gate * along_drain * values[i + 1, j + 1])

    def evaluate(self, gate_v, drain_v):
        """Drain current, gm and gds at each point, and which points lie outside the table."""
        gate_v, drain_v = np.broadcast_arrays(np.asarray(gate_v, dtype=float), np.asarray(drain_v, dtype=float))
        gate = np.clip(gate_v, self.gate_v[0], self.gate_v[-1])
        drain = np.clip(drain_v, self.drain_v[0], self.drain_v[-1])
        gm_table = np.gradient(self.current_a, self.gate_v, axis=0)
        gds_table = np.gradient(self.current_a, self.drain_v, axis=1)
        gds = self._bilinear(gds_table, gate, drain)
        current = self._bilinear(self.current_a, gate, drain) + gds * (drain_v - drain)
        gm = np.where(gate == gate_v, self._bilinear(gm_table, gate, drain), 0.0)
        outside = (gate != gate_v) | (drain != drain_v)
        return current, gm, gds, outside


@dataclasses.dataclass(frozen=True)
class ProtectionTable:
    """esd_rfin's first-harmonic admittance and mean current against RFIN's blocker amplitude.

    The first row is the small-signal admittance at no amplitude. Past the largest amplitude that a
    transient carried, both are held at its values, and the point is marked as extrapolated.
    """
    amplitude_v: np.ndarray
    admittance_s: np.ndarray
    mean_current_a: np.ndarray

    def at(self, amplitude_v):
        admittance = (np.interp(amplitude_v, self.amplitude_v, self.admittance_s.real)
                      + 1j * np.interp(amplitude_v, self.amplitude_v, self.admittance_s.imag))
        mean = np.interp(amplitude_v, self.amplitude_v, self.mean_current_a)
        return complex(admittance), float(mean), bool(amplitude_v > self.amplitude_v[-1])


@dataclasses.dataclass(frozen=True)
class LargeSignal:
    tables: Tables
    stage: Stage
    cascode: CascodeTable
    protection: ProtectionTable
    gate_v: float
    drain_v: float
    drain_current_a: float
    gm_s: float
    gds_s: float


def check_large_signal(parameters):
    """The cascode's current table and the protection under the blocker (LargeSignal)."""
    if isinstance(parameters, LargeSignal):
        return parameters
    tables = check_parameters(parameters)
    gate = _finite_array(parameters, "cascode_table.gate_v")
    drain = _finite_array(parameters, "cascode_table.drain_v")
    current = _finite_array(parameters, "cascode_table.current_a")
    for key, grid in (("cascode_table.gate_v", gate), ("cascode_table.drain_v", drain)):
        if grid.ndim != 1 or len(grid) < 2 or np.any(np.diff(grid) <= 0):
            raise ValueError(f"model parameter '{key}' must be a rising list of at least two voltages")
    if current.shape != (len(gate), len(drain)):
        raise ValueError(f"model parameter 'cascode_table.current_a' has shape {current.shape}, "
                         f"the grids need {(len(gate), len(drain))}")
    source = _finite_array(parameters, "cascode_table.source_v")
    if source.shape != ():
        raise ValueError("model parameter 'cascode_table.source_v' must be a single number")
    cascode = CascodeTable(gate, drain, current, float(source))
    if not (gate[0] < tables.gate_v < gate[-1] and drain[0] < float(_lookup(parameters, "cascode.drain_v")) < drain[-1]):
        raise ValueError("the cascode's operating point lies outside its current table")

    amplitude = _finite_array(parameters, "protection_blocker.amplitude_v")
    mean = _finite_array(parameters, "protection_blocker.mean_current_a")
    admittance = (_finite_array(parameters, "protection_blocker.y_real")
                  + 1j * _finite_array(parameters, "protection_blocker.y_imag"))
    if amplitude.ndim != 1 or len(amplitude) < 1 or mean.shape != amplitude.shape or admittance.shape != amplitude.shape:
        raise ValueError("model parameters 'protection_blocker.*' must be lists of one length, at least one level")
    order = np.argsort(amplitude)
    amplitude, mean, admittance = amplitude[order], mean[order], admittance[order]
    if amplitude[0] <= 0 or np.any(np.diff(amplitude) <= 0):
        raise ValueError("model parameter 'protection_blocker.amplitude_v' must hold distinct positive amplitudes")
    protection = ProtectionTable(
        np.concatenate([[0.0], amplitude]),
        np.concatenate([[complex(tables.at("protection_y", INTERFERER_HZ))], admittance]),
        np.concatenate([[0.0], mean]))

    drain_v = float(_lookup(parameters, "cascode.drain_v"))
    bias_current, gm, gds, _ = cascode.evaluate(tables.gate_v, drain_v)
    if gm <= 0:
        raise ValueError(f"the cascode's table gives gm {float(gm):.4g} S at its operating point")
    return LargeSignal(tables, stage_parameters(tables), cascode, protection, tables.gate_v, drain_v,
                       float(bias_current), float(gm), float(gds))


def stage_describing_function(cascode, gate_v, gate_phasor_v, drain_v, drain_phasor_v, points=CYCLE_POINTS,
                              orders=PROBE_SIDEBANDS[-1] - PROBE_SIDEBANDS[0]):
    """The cell's drain current over one cycle of vg = VG + Re(sum Vg_h exp(j h t)), vd likewise.

    A phasor is one number (the fundamental) or a list for harmonics 1, 2 and so on. Returns the
    mean current, the current's phasor at each of those harmonics (the first as fundamental_a),
    the time-averaged gm and gds, their Fourier coefficients mean(gm exp(-j n t)) up to orders, and
    the share of the cycle spent outside the table, all at the source level that the table holds.
    """
    phase = 2 * np.pi * np.arange(points) / points
    gate_phasor_v = np.atleast_1d(np.asarray(gate_phasor_v, dtype=complex))
    drain_phasor_v = np.atleast_1d(np.asarray(drain_phasor_v, dtype=complex))
    count = max(len(gate_phasor_v), len(drain_phasor_v))
    turns = np.exp(1j * np.outer(np.arange(1, count + 1), phase))
    gate = np.zeros(count, dtype=complex)
    drain = np.zeros(count, dtype=complex)
    gate[:len(gate_phasor_v)] = gate_phasor_v
    drain[:len(drain_phasor_v)] = drain_phasor_v
    current, gm, gds, outside = cascode.evaluate(gate_v + (gate @ turns).real, drain_v + (drain @ turns).real)
    mean = float(np.mean(current))
    harmonics = 2 * np.conj(turns) @ current / points
    kernel = np.exp(-1j * np.outer(np.arange(orders + 1), phase))
    gm_orders = kernel @ gm / points
    gds_orders = kernel @ gds / points
    return {"mean_a": mean, "fundamental_a": complex(harmonics[0]), "harmonics_a": harmonics,
            "gm_s": float(gm_orders[0].real), "gds_s": float(gds_orders[0].real),
            "gm_second_s": complex(gm_orders[2]), "gds_second_s": complex(gds_orders[2]),
            "gm_orders_s": gm_orders, "gds_orders_s": gds_orders, "outside": float(np.mean(outside))}


class _Blocker:
    """The stage at the blocker's harmonics, the drain current taken from the cell's table.

    x holds the fundamental's gate, source and drain phasors, the source's and drain's dc shifts,
    then the gate, source and drain phasors of each higher harmonic.
    """

    def __init__(self, large, points=CYCLE_POINTS, harmonics=BLOCKER_HARMONICS):
        tables, stage = large.tables, large.stage
        self.large = large
        self.harmonics = harmonics
        self.phase = 2 * np.pi * np.arange(points) / points
        frequency = INTERFERER_HZ * np.arange(1, harmonics + 1)
        omega = 2 * np.pi * frequency
        self.drive_ohm = (PORT_OHM + 1 / (1j * omega * tables.cdc_f) + 1j * omega * tables.lg_h + tables.lg_ohm)
        # the protection's fundamental comes from its blocker runs; its harmonics see it small-signal
        protection = tables.at("protection_y", frequency)
        protection[0] = 0
        self.gate_s = tables.at("bias_y", frequency) + 1j * omega * stage.cgx_f + protection
        self.band_s = tables.at("band_y", frequency)
        self.cgs_s = 1j * omega * stage.cgs_f
        self.cgd_s = 1j * omega * stage.cgd_f
        self.source_s = 1 / (tables.ls_ohm + 1j * omega * tables.ls_h) + 1j * omega * stage.cs_f
        rfout = 1j * omega * stage.cx_f + tables.at("output_protection_y", frequency) + 1 / PORT_OHM
        output_share = (1 / rfout) / (1 / (1j * omega * stage.cout_f) + 1 / rfout)
        self.output_share = complex(output_share[0])
        supply = _supply_impedance(tables, frequency)
        self.drain_s = (1j * omega * stage.cd_f + 1 / (tables.ld_ohm + 1j * omega * tables.ld_h + supply)
                        + 1 / (1 / (1j * omega * stage.cout_f) + 1 / rfout))
        # dc through ld, the supply feed and ls's loss as the drain's mean current moves
        self.drain_ohm = tables.ld_ohm + tables.feed_ohm
        self.source_ohm = tables.ls_ohm

    def _phasors(self, x):
        higher = np.asarray(x[8:], dtype=float).reshape(-1, 6)
        columns = np.vstack([np.asarray(x[:6], dtype=float), higher])
        return columns[:, 0:6:2] + 1j * columns[:, 1:6:2]

    def waveforms(self, x):
        phasors = self._phasors(x)
        gates, sources, drains = phasors[:, 0], phasors[:, 1], phasors[:, 2]
        source_shift, drain_shift = x[6], x[7]
        large = self.large
        protection_s, protection_a, extrapolated = large.protection.at(abs(gates[0]))
        gate_dc = large.gate_v - large.tables.bias_resistance_ohm * protection_a
        # the table holds the source at its level, so the cell sees the source's swing as the
        # gate's and the drain's moving against it
        cell = stage_describing_function(large.cascode, gate_dc - source_shift, gates - sources,
                                         large.drain_v + drain_shift - source_shift, drains - sources, len(self.phase))
        return {"gate": complex(gates[0]), "source": complex(sources[0]), "drain": complex(drains[0]),
                "gates": gates, "sources": sources, "drains": drains, "gate_dc_v": gate_dc,
                "protection_s": protection_s, "protection_a": protection_a, "extrapolated": extrapolated, **cell}

    def residual(self, x, emf_v):
        """Kirchhoff's current law at gate, source and drain for each harmonic, and the mean drain current."""
        wave = self.waveforms(x)
        gate, source, drain = wave["gates"], wave["sources"], wave["drains"]
        mean, fundamental = wave["mean_a"], wave["harmonics_a"]
        emf_v = np.concatenate([[emf_v], np.zeros(self.harmonics - 1)])
        protection_s = np.concatenate([[wave["protection_s"]], np.zeros(self.harmonics - 1)])
        # the bulk sits at ground, so the source's swing acts through gmb as in the small-signal stage
        device = fundamental - self.large.stage.gmb_s * source
        at_gate = ((emf_v - gate) / self.drive_ohm - gate * (protection_s + self.gate_s)
                   - self.cgs_s * (gate - source) - self.cgd_s * (gate - drain))
        at_source = device + self.cgs_s * (gate - source) - source * self.source_s
        band = self.band_s
        at_gate = at_gate - band[:, 0, 0] * gate - band[:, 0, 1] * source
        at_source = at_source - band[:, 1, 0] * gate - band[:, 1, 1] * source
        at_drain = device + drain * self.drain_s + self.cgd_s * (drain - gate)
        moved = mean - self.large.drain_current_a
        nodes = np.stack([at_gate.real, at_gate.imag, at_source.real, at_source.imag, at_drain.real, at_drain.imag],
                         axis=1)
        return np.concatenate([nodes[0], [x[6] - self.source_ohm * moved, x[7] + self.drain_ohm * moved],
                               nodes[1:].ravel()]) * PORT_OHM

    def linear(self, emf_v):
        """The fundamental's nodes with the table's gm and gds at the operating point, a start for the solver."""
        large = self.large
        drive, gate_s, cgs, cgd = self.drive_ohm[0], self.gate_s[0], self.cgs_s[0], self.cgd_s[0]
        band = self.band_s[0]
        matrix = np.array([
            [-1 / drive - large.protection.admittance_s[0] - gate_s - cgs - cgd - band[0, 0], cgs - band[0, 1], cgd],
            [large.gm_s + cgs - band[1, 0],
             -large.gm_s - large.gds_s - large.stage.gmb_s - cgs - self.source_s[0] - band[1, 1], large.gds_s],
            [large.gm_s - cgd, -large.gm_s - large.gds_s - large.stage.gmb_s, large.gds_s + self.drain_s[0] + cgd],
        ], dtype=complex)
        right = np.array([-emf_v / drive, 0, 0], dtype=complex)
        gate, source, drain = np.linalg.solve(matrix, right)
        return np.concatenate([[gate.real, gate.imag, source.real, source.imag, drain.real, drain.imag, 0.0, 0.0],
                               np.zeros(6 * (self.harmonics - 1))])

    def solve(self, emf_v, start, start_emf_v, steps=BLOCKER_STEPS):
        """Follow the solution from start_emf_v up to emf_v in steps of at most 3 dB, halving a step that fails."""
        x, reached = np.asarray(start, dtype=float), start_emf_v
        for _ in range(steps):
            if reached >= emf_v:
                return x
            step = min(emf_v, reached * math.sqrt(2)) if reached > 0 else emf_v
            while True:
                guess = x * (step / reached) if reached > 0 else self.linear(step)
                result = optimize.root(self.residual, guess, args=(step,), method="hybr")
                if result.success and np.max(np.abs(self.residual(result.x, step))) < 1e-9:
                    x, reached = result.x, step
                    break
                if step - reached < 1e-3 * emf_v:
                    raise RuntimeError(f"the stage did not converge at {step:.4g} V of blocker emf")
                step = reached + (step - reached) / 2
        raise RuntimeError(f"the stage did not reach {emf_v:.4g} V of blocker emf in {steps} steps")


def probe_stage(large, gm_s, gds_s):
    """The small-signal stage with the blocker's time-averaged gm and gds.

    gm scales the measured transadmittance, so its delay stays, and the change in gds adds to the
    output conductance. Both are exact at no blocker, where the averages are the operating point's.
    """
    stage = large.stage
    return dataclasses.replace(stage, gm_s=stage.gm_s * (gm_s / large.gm_s), gout_s=stage.gout_s + (gds_s - large.gds_s))


def probe_protection(large, protection_s):
    """The protection's change at the probe, from its first-harmonic admittance at the blocker.

    The susceptance is scaled to the probe's frequency as a capacitance's would be. The change is
    zero at no blocker, where the first harmonic is the small-signal admittance.
    """
    change = protection_s - large.protection.admittance_s[0]
    return change.real + 1j * change.imag * CENTRE_HZ / INTERFERER_HZ


def _device_coupling(gm_s, gds_s):
    """Nodal entries of a drain current gm (vg - vs) + gds (vd - vs) from d to s, on g, s, d and out."""
    g, s, d = 0, 1, 2
    coupling = np.zeros((4, 4), dtype=complex)
    for row, sign in ((d, 1), (s, -1)):
        coupling[row, g] += sign * gm_s
        coupling[row, s] -= sign * (gm_s + gds_s)
        coupling[row, d] += sign * gds_s
    return coupling


def probe_s21(large, stage, protection_s, gm_orders_s=(), gds_orders_s=(), sidebands=PROBE_SIDEBANDS):
    """The probe's S21 through the stage's averaged conductances and its sidebands under the blocker.

    The blocker's harmonics in gm and gds (gm_orders_s[n] = mean(gm exp(-j n t)), n from 0) turn
    the probe at fp into tones at fp + k fb and back again. Each sideband is solved as its own
    set of nodes, one at a negative frequency as the conjugate network at the positive one. The
    image at 2 fb - fp (k = -2) lies inside both the input match and the drain's tank, and fp + fb
    (5.15 GHz) sees Ls and the drain's capacitive load at the source and drain, where Ld and Ls
    short fp - fb. Without a blocker the sidebands are uncoupled and S21 is the network's own.
    """
    tables = large.tables
    sidebands = list(sidebands)
    if 0 not in sidebands:
        raise ValueError("the probe's sidebands must hold the probe itself (0)")
    change = protection_s - large.protection.admittance_s[0]
    # the table's gm is scaled to the measured transadmittance, as the averaged gm is
    scale = large.stage.gm_s / large.gm_s
    size = 4 * len(sidebands)
    matrix = np.zeros((size, size), dtype=complex)
    for row, k in enumerate(sidebands):
        frequency = CENTRE_HZ + k * INTERFERER_HZ
        nodes, source_branch, *_ = _nodal_matrix(tables, stage, np.array([abs(frequency)]),
                                                 change.real + 1j * change.imag * abs(frequency) / INTERFERER_HZ)
        matrix[4 * row:4 * row + 4, 4 * row:4 * row + 4] = nodes[0] if frequency > 0 else np.conj(nodes[0])
        if k == 0:
            probe, drive = row, 1 / source_branch[0]
        for column, m in enumerate(sidebands):
            order = abs(k - m)
            if k == m or order >= min(len(gm_orders_s), len(gds_orders_s)):
                continue
            gm, gds = complex(gm_orders_s[order]), complex(gds_orders_s[order])
            if k < m:
                gm, gds = np.conj(gm), np.conj(gds)
            matrix[4 * row:4 * row + 4, 4 * column:4 * column + 4] = _device_coupling(scale * gm, gds)
    right = np.zeros(size, dtype=complex)
    right[4 * probe] = drive
    return complex(2 * np.linalg.solve(matrix, right)[4 * probe + 3])


def interferer(parameters, levels_dbm=INTERFERER_LEVELS_DBM):
    """One row a level of the 2.5 GHz blocker, with the 2.65 GHz probe's gain under it (list of dicts)."""
    large = check_large_signal(parameters)
    tables = large.tables
    blocker = _Blocker(large)
    period = 1 / INTERFERER_HZ
    rows = []
    # a blocker far below compression, from the linear solution, starts the climb
    reached = math.sqrt(8 * PORT_OHM * 1e-3 * 10 ** (min([BLOCKER_START_DBM, *levels_dbm]) / 10))
    x = blocker.solve(reached, np.zeros(2 + 6 * blocker.harmonics), 0.0)
    for level in sorted(levels_dbm):
        emf = math.sqrt(8 * PORT_OHM * 1e-3 * 10 ** (level / 10))
        x = blocker.solve(emf, x, reached)
        reached = emf
        wave = blocker.waveforms(x)
        gm, gds = wave["gm_s"], wave["gds_s"]
        stage = probe_stage(large, gm, gds)
        extra = probe_protection(large, wave["protection_s"])
        amplitude, offset = abs(wave["gate"]), wave["gate_dc_v"]
        # the junctions' noise is an estimate from their dc i-v at the blocker's swing and mean
        junction = describing_function(tables.iv_voltage_v, tables.iv_current_a, amplitude, offset,
                                       thermal_v=BOLTZMANN * tables.temp_k / ELECTRON_CHARGE)
        network = s_parameters(tables, [CENTRE_HZ], rfin_extra_s=extra, stage=stage)
        gain = probe_s21(large, stage, wave["protection_s"], wave["gm_orders_s"], wave["gds_orders_s"])
        nf = noise_figure_db(tables, [CENTRE_HZ], rfin_extra_s=extra,
                             rfin_extra_noise_a2_hz=junction["noise_a2_hz"], stage=stage)
        rows.append({
            "level_dbm": float(level),
            "emf_v": emf,
            "amplitude_v": amplitude,
            "offset_v": offset,
            "peak_v": offset + amplitude,
            "trough_v": offset - amplitude,
            "g1_s": wave["protection_s"].real,
            "protection_mean_a": wave["protection_a"],
            "protection_extrapolated": wave["extrapolated"],
            "drain_amplitude_v": abs(wave["drain"]),
            "rfout_amplitude_v": abs(wave["drain"] * blocker.output_share),
            "gm_ratio": gm / large.gm_s,
            "gds_s": gds,
            "outside_table": wave["outside"],
            "s21_db": _db(gain),
            "averaged_s21_db": _db(network.s[0, 1, 0]),
            "s11_db": _db(network.s[0, 0, 0]),
            "nf_db": float(nf[0]),
            "period_s": period,
            "clamp_delay_s": tables.clamp_delay_s,
            # a clamp slower than a quarter period cannot follow the tone, so the upper diode feeds
            # the rail that the decap holds, as in the transient block run with vdd held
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


def figures(parameters, frequency_hz=CENTRE_HZ):
    """The model's figures at one frequency, 2.65 GHz unless given (dict of floats)."""
    tables = check_parameters(parameters)
    network = s_parameters(tables, [frequency_hz])
    match = input_match(tables)
    return {
        "s21_db": _db(network.s[0, 1, 0]),
        "s11_db": _db(network.s[0, 0, 0]),
        "nf_db": float(noise_figure_db(tables, [frequency_hz])[0]),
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

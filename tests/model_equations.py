#!/usr/bin/env python3
import copy
import json
import math
import pathlib
import sys
import tempfile
import traceback

import numpy as np
import skrf
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import amplifier  # noqa: E402

CASE = json.loads((ROOT / "tests" / "cases" / "model_parameters.json").read_text())
FREQUENCY_HZ = np.linspace(1.0e9, 5.0e9, 401)
OMEGA0 = 2 * math.pi * 2.65e9


def cascode_admittance(frequency_hz, cgs, gm, tau, cgd, gout, cd, cout, cx, cgx=0.0, cs=0.0, gmb=0.0):
    """Ports g, d, out and s; cgx and cs return to ground."""
    omega = 2 * np.pi * np.asarray(frequency_hz)
    y = np.zeros((len(omega), 4, 4), dtype=complex)
    transconductance = gm * np.exp(-1j * omega * tau)
    y[:, 0, 0] = 1j * omega * (cgs + cgx)
    y[:, 0, 1] = -1j * omega * cgd
    y[:, 1, 0] = transconductance
    y[:, 0, 3] = -1j * omega * cgs
    y[:, 3, 0] = -1j * omega * cgs - transconductance
    y[:, 1, 3] = -transconductance - gout - gmb
    y[:, 3, 1] = -gout
    y[:, 3, 3] = 1j * omega * (cgs + cs) + transconductance + gout + gmb
    y[:, 1, 1] = gout + 1j * omega * (cd + cout)
    y[:, 1, 2] = -1j * omega * cout
    y[:, 2, 1] = -1j * omega * cout
    y[:, 2, 2] = 1j * omega * (cout + cx)
    return y


def diode_with_resistance(voltage, saturation, ideality_vt, resistance):
    exponent = (voltage + saturation * resistance) / ideality_vt
    argument = saturation * resistance / ideality_vt * np.exp(exponent)
    return ideality_vt / resistance * special.lambertw(argument).real - saturation


def protection_iv(case, vdd, thermal_v):
    iv = case["protection_iv"]
    voltage = np.linspace(iv["low_v"], iv["high_v"], iv["points"])
    saturation = iv["saturation_a"]
    stack = diode_with_resistance(voltage, saturation, iv["stack_ideality"] * thermal_v, iv["stack_ohm"])
    up = diode_with_resistance(voltage - vdd, saturation, thermal_v, iv["up_ohm"])
    down = -diode_with_resistance(-voltage, saturation, thermal_v, iv["down_ohm"])
    return voltage, stack + up + down


def put_complex(parameters, key, values):
    parameters[key + "_real"] = np.real(values).tolist()
    parameters[key + "_imag"] = np.imag(values).tolist()


def band_admittance(frequency_hz, branch_f=0.0, branch_ohm=0.0, branch_s=0.0, gate_f=0.0, gate_s=0.0, source_f=0.0):
    """A band switch as a series rc and a conductance from g to s, and g and s to ground, nodal [f][2][2]."""
    omega = 2 * np.pi * np.asarray(frequency_hz)
    branch = 1j * omega * branch_f / (1 + 1j * omega * branch_f * branch_ohm) + branch_s
    y = np.zeros((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = branch + 1j * omega * gate_f + gate_s
    y[:, 0, 1] = y[:, 1, 0] = -branch
    y[:, 1, 1] = branch + 1j * omega * source_f
    return y


def build_parameters(case=CASE, frequency_hz=FREQUENCY_HZ):
    """The bench's flat dictionary, fabricated from the chosen values of a case."""
    omega = 2 * np.pi * frequency_hz
    cascode = case["cascode"]
    temp_k = case["temp_c"] + 273.15
    parameters = {
        "corner": case["corner"],
        "vdd_v": case["vdd_v"],
        "temp_c": case["temp_c"],
        "frequency_hz": frequency_hz.tolist(),
    }
    for key in ("gate_v", "cascode_gate_v", "drain_v", "drain_current_a"):
        parameters["cascode." + key] = cascode[key]
    put_complex(parameters, "cascode.y", cascode_admittance(
        frequency_hz, cascode["cgs_f"], cascode["gm_s"], cascode["tau_s"], cascode["cgd_f"],
        cascode["gout_s"], cascode["cd_f"], cascode["cout_f"], cascode["cx_f"],
        cascode.get("cgx_f", 0.0), cascode.get("cs_f", 0.0), cascode.get("gmb_s", 0.0)))
    parameters["cascode.drain_noise_a2_hz"] = np.full(
        len(frequency_hz), 4 * amplifier.BOLTZMANN * temp_k * cascode["gamma"] * cascode["gm_s"]).tolist()

    def series_rc(esr, capacitance):
        return 1 / (esr + 1 / (1j * omega * capacitance))

    protection = case["protection"]
    put_complex(parameters, "protection.y", series_rc(protection["esr_ohm"], protection["c_f"]))
    bias = case["bias"]
    put_complex(parameters, "bias.y", 1 / bias["r_ohm"] + 1j * omega * bias["c_f"])
    parameters["bias.dc_resistance_ohm"] = bias["dc_resistance_ohm"]
    output = case["output_protection"]
    put_complex(parameters, "output_protection.y", series_rc(output["esr_ohm"], output["c_f"]))
    supply = case["supply"]
    put_complex(parameters, "supply.y", series_rc(supply["esr_ohm"], supply["c_f"]))

    thermal_v = amplifier.BOLTZMANN * temp_k / amplifier.ELECTRON_CHARGE
    voltage, current = protection_iv(case, case["vdd_v"], thermal_v)
    parameters["protection_iv.voltage_v"] = voltage.tolist()
    parameters["protection_iv.current_a"] = current.tolist()
    parameters["clamp.delay_s"] = case["clamp"]["delay_s"]
    band = case.get("band", {})
    for state in ("off", "on"):
        put_complex(parameters, f"band_{state}.y", band_admittance(frequency_hz, **band.get(state, {})))
    for key, value in case["passives"].items():
        parameters["passives." + key] = value
    put_large_signal(parameters, case, parameters["protection.y_real"], parameters["protection.y_imag"])
    return parameters


def put_large_signal(parameters, case, protection_real, protection_imag, square_law=True):
    """A square-law cell at the case's gm and current, and a protection that conducts with amplitude."""
    cascode = case["cascode"]
    gate = np.linspace(-1.5, 3.5, 501)
    drain = np.linspace(-2.0, 5.0, 141)
    overdrive = 2 * cascode["drain_current_a"] / cascode["gm_s"]
    if square_law:
        scale = cascode["gm_s"] ** 2 / (4 * cascode["drain_current_a"])
        channel = scale * np.maximum(gate - cascode["gate_v"] + overdrive, 0) ** 2
    else:
        channel = cascode["drain_current_a"] + cascode["gm_s"] * (gate - cascode["gate_v"])
    current = channel[:, None] + cascode["gout_s"] * (drain - cascode["drain_v"])[None, :]
    parameters.update({"cascode_table.gate_v": gate.tolist(), "cascode_table.drain_v": drain.tolist(),
                       "cascode_table.current_a": current.tolist(), "cascode_table.source_v": 0.0})
    at = int(np.argmin(np.abs(np.asarray(parameters["frequency_hz"]) - amplifier.INTERFERER_HZ)))
    small = complex(protection_real[at], protection_imag[at])
    admittance = small + np.array([0.0, 1e-3, 5e-3])
    parameters.update({"protection_blocker.amplitude_v": [1.0, 3.0, 10.0],
                       "protection_blocker.y_real": admittance.real.tolist(),
                       "protection_blocker.y_imag": admittance.imag.tolist(),
                       "protection_blocker.mean_current_a": [0.0, 1e-6, 2e-5]})


def ideal_case(cgs=1e-12, gm=0.05, ls=1e-9):
    """A lossless stage without protection, Lg tuned by equation (2) and Cdc out of the way."""
    case = copy.deepcopy(CASE)
    case["cascode"].update(cgs_f=cgs, gm_s=gm, tau_s=0.0, cgd_f=0.0, gout_s=0.0, gamma=0.0)
    case["protection"] = {"c_f": 1e-30, "esr_ohm": 0.0}
    case["bias"] = {"r_ohm": 1e30, "c_f": 0.0, "dc_resistance_ohm": case["bias"]["dc_resistance_ohm"]}
    case["output_protection"] = {"c_f": 1e-30, "esr_ohm": 0.0}
    case["supply"] = {"c_f": 1.0, "esr_ohm": 0.0}
    case["passives"].update(cdc_f=1.0, ls_h=ls, lg_h=1 / (OMEGA0 ** 2 * cgs) - ls, lg_q=1e15, onchip_q=1e15)
    return case


def close(value, expected, relative=1e-6, absolute=0.0):
    if not abs(value - expected) <= max(relative * abs(expected), absolute):
        raise AssertionError(f"{value!r} is not {expected!r}")


def raises(function, *words):
    try:
        function()
    except ValueError as error:
        message = str(error)
        for word in words:
            if word not in message:
                raise AssertionError(f"message {message!r} does not name {word!r}")
        return
    raise AssertionError("no ValueError was raised")


# stage parameters

def test_stage_recovered():
    stage = amplifier.stage_parameters(build_parameters())
    cascode = CASE["cascode"]
    close(stage.cgs_f, cascode["cgs_f"])
    close(stage.gm_s, cascode["gm_s"])
    close(stage.tau_s, cascode["tau_s"])
    close(stage.cgd_f, cascode["cgd_f"])
    close(stage.gout_s, cascode["gout_s"])
    close(stage.cout_f, cascode["cout_f"])
    close(stage.cd_f, cascode["cd_f"])
    close(stage.cx_f, cascode["cx_f"])
    close(stage.gamma, cascode["gamma"])


def test_stage_ground_capacitances():
    case = copy.deepcopy(CASE)
    case["cascode"].update(cgx_f=90e-15, cs_f=210e-15, gmb_s=12e-3)
    stage = amplifier.stage_parameters(build_parameters(case))
    close(stage.cgs_f, case["cascode"]["cgs_f"])
    close(stage.cgx_f, 90e-15)
    close(stage.cs_f, 210e-15)
    close(stage.gmb_s, 12e-3)


def test_body_effect_known():
    # lossless stage: the source node carries gm + gmb, so the degeneration is divided by 1 + gmb Zs
    case = ideal_case()
    case["cascode"].update(gmb_s=0.01)
    parameters = build_parameters(case)
    omega = OMEGA0
    impedance = amplifier.input_impedance(parameters, [2.65e9])[0]
    source = 1j * omega * 1e-9
    expected = 1 / (1j * omega * 1e-12) + source * (1 + 0.05 / (1j * omega * 1e-12)) / (1 + 0.01 * source)
    close(impedance, expected, relative=1e-6)
    nodal = amplifier.nodal_s21(parameters, [2.65e9])[0]
    close(amplifier.s_parameters(parameters, [2.65e9]).s[0, 1, 0], nodal, relative=1e-8)


def test_gate_to_ground_lowers_real_part():
    # cgx to ground divides the gate current before cgs: Re Z = (cgs/(cgs + cgx))^2 gm ls/cgs
    # for the lossless stage, as equation (1) has it for the protection's capacitance
    case = ideal_case()
    case["cascode"].update(cgx_f=0.5e-12)
    parameters = build_parameters(case)
    impedance = amplifier.input_impedance(parameters, [2.65e9])[0]
    omega = OMEGA0
    gate = 1 / (1j * omega * 1e-12) + 1j * omega * 1e-9 + 0.05 * 1e-9 / 1e-12
    expected = 1 / (1 / gate + 1j * omega * 0.5e-12)
    close(impedance, expected, relative=1e-6)
    close(amplifier.input_match(parameters)["ctotal_f"], 0.5e-12, relative=1e-6)


def test_source_capacitance_in_parallel_with_ls():
    case = ideal_case()
    case["cascode"].update(cs_f=0.3e-12)
    parameters = build_parameters(case)
    impedance = amplifier.input_impedance(parameters, [2.65e9])[0]
    omega = OMEGA0
    source = 1 / (1 / (1j * omega * 1e-9) + 1j * omega * 0.3e-12)
    expected = 1 / (1j * omega * 1e-12) + source * (1 + 0.05 / (1j * omega * 1e-12))
    close(impedance, expected, relative=1e-6)
    nodal = amplifier.nodal_s21(parameters, [2.65e9])[0]
    close(amplifier.s_parameters(parameters, [2.65e9]).s[0, 1, 0], nodal, relative=1e-8)


def test_stage_nested_dictionary():
    flat = build_parameters()
    nested = {}
    for key, value in flat.items():
        node = nested
        *parents, leaf = key.split(".")
        for parent in parents:
            node = node.setdefault(parent, {})
        node[leaf] = value
    close(amplifier.stage_parameters(nested).gm_s, CASE["cascode"]["gm_s"])


def test_gamma_follows_temperature():
    parameters = build_parameters()
    parameters["temp_c"] = 85.0
    close(amplifier.stage_parameters(parameters).gamma,
          CASE["cascode"]["gamma"] * (27 + 273.15) / (85 + 273.15))


# input match

def test_kim_equations():
    match = amplifier.input_match(build_parameters())
    cgs, gm, ls, lg = 0.23e-12, 0.06, 1e-9, 8e-9
    ctotal = (1 / (10 + 1 / (1j * OMEGA0 * 0.167e-12))).imag / OMEGA0
    close(match["ctotal_f"], ctotal)
    close(ctotal, 0.16687e-12, relative=1e-4)
    close(match["rs_ohm"], (cgs / (cgs + ctotal)) ** 2 * ls * gm / cgs)
    close(match["rs_ohm"], 87.6, relative=2e-3)
    close(match["f0_hz"], 1 / (2 * math.pi * math.sqrt((lg + ls) * (cgs + ctotal))))
    close(match["f0_hz"], 2.661e9, relative=1e-3)


def test_lossless_real_part():
    case = ideal_case()
    parameters = build_parameters(case)
    impedance = amplifier.input_impedance(parameters, [2.0e9, 2.65e9, 3.5e9])
    for value in impedance:
        close(value.real, 0.05 * 1e-9 / 1e-12, relative=1e-6)


def test_lossless_match_at_resonance():
    parameters = build_parameters(ideal_case())
    close(amplifier.input_match(parameters)["f0_hz"], 2.65e9, relative=1e-9)
    network = amplifier.s_parameters(parameters, [2.65e9])
    if abs(network.s[0, 0, 0]) > 1e-6:
        raise AssertionError(f"|S11| is {abs(network.s[0, 0, 0])} at the resonance")


def test_lossless_s11_as_series_rlc():
    case = ideal_case()
    parameters = build_parameters(case)
    frequency = np.array([2.0e9, 2.5e9, 3.0e9])
    omega = 2 * np.pi * frequency
    cgs, ls, lg = 1e-12, 1e-9, case["passives"]["lg_h"]
    impedance = 50 + 1j * omega * (lg + ls) + 1 / (1j * omega * cgs) + 1 / (1j * omega * 1.0)
    expected = (impedance - 50) / (impedance + 50)
    s11 = amplifier.s_parameters(parameters, frequency).s[:, 0, 0]
    for value, known in zip(s11, expected):
        close(value, known, relative=1e-6)
    if abs(s11[0]) < 0.3:
        raise AssertionError("S11 off resonance is too small to test anything")


def test_lossless_s21_known(supply_ohm=0.0):
    case = ideal_case()
    case["supply"] = {"c_f": 1.0, "esr_ohm": supply_ohm}
    case["passives"].update(feed_h=1.0)
    parameters = build_parameters(case)
    cascode = case["cascode"]
    frequency = np.array([2.0e9, 2.65e9, 3.2e9])
    omega = 2 * np.pi * frequency
    cgs, gm, ls, lg = 1e-12, 0.05, 1e-9, case["passives"]["lg_h"]
    ld, cd, cout, cx = case["passives"]["ld_h"], cascode["cd_f"], cascode["cout_f"], cascode["cx_f"]
    emf = 1.0
    gate_current = emf / (100 + 1j * omega * (lg + ls) + 1 / (1j * omega * cgs) + 1 / (1j * omega * 1.0))
    drain_current = gm * gate_current / (1j * omega * cgs)
    load = 1 / (1j * omega * cx + 1 / 50)
    supply = 1 / (1 / (supply_ohm + 1 / (1j * omega * 1.0)) + 1 / (0.2 + 1j * omega * 1.0))
    outside = 1j * omega * cd + 1 / (1j * omega * ld + supply) + 1 / (1 / (1j * omega * cout) + load)
    drain_v = -drain_current / outside
    out_v = drain_v * load / (1 / (1j * omega * cout) + load)
    expected = 2 * out_v / emf
    s21 = amplifier.s_parameters(parameters, frequency).s[:, 1, 0]
    for value, known in zip(s21, expected):
        close(value, known, relative=1e-6)


def test_supply_in_series_with_ld():
    # a 5 ohm supply node in series with ld, against the same formula
    test_lossless_s21_known(supply_ohm=5.0)
    case = ideal_case()
    case["supply"] = {"c_f": 1.0, "esr_ohm": 5.0}
    case["passives"].update(feed_h=1.0)
    held = amplifier.s_parameters(build_parameters(ideal_case()), [2.65e9]).s[0, 1, 0]
    loaded = amplifier.s_parameters(build_parameters(case), [2.65e9]).s[0, 1, 0]
    if not abs(loaded) < abs(held):
        raise AssertionError("5 ohm at the supply node did not lower the gain")


def test_nodal_agrees_with_network():
    parameters = build_parameters()
    frequency = np.linspace(1.0e9, 5.0e9, 41)
    network = amplifier.s_parameters(parameters, frequency)
    nodal = amplifier.nodal_s21(parameters, frequency)
    for value, known in zip(network.s[:, 1, 0], nodal):
        close(value, known, relative=1e-8)


def test_degeneration_lowers_gain():
    parameters = build_parameters()
    more = build_parameters()
    more["passives.ls_h"] = 2e-9
    first = amplifier.s_parameters(parameters, [2.65e9]).s_db[0, 1, 0]
    second = amplifier.s_parameters(more, [2.65e9]).s_db[0, 1, 0]
    if not second < first - 1:
        raise AssertionError(f"S21 {second} dB with 2 nH is not below {first} dB with 1 nH")


# noise figure

def noiseless_case():
    case = ideal_case()
    case["cascode"]["gout_s"] = 1e-3
    case["cascode"]["cgd_f"] = 5e-15
    return case


def test_nf_zero_without_added_noise():
    nf = amplifier.noise_figure_db(build_parameters(noiseless_case()), [1.5e9, 2.65e9, 4.0e9])
    for value in nf:
        close(value, 0.0, absolute=1e-9)


def shunt_case(conductance, celsius):
    case = noiseless_case()
    case["temp_c"] = celsius
    case["bias"]["r_ohm"] = 1 / conductance
    case["passives"]["lg_h"] = 1e-15
    return case


def test_nf_of_shunt_conductance():
    for celsius in (16.85, 85.0):
        parameters = build_parameters(shunt_case(0.02, celsius))
        case = shunt_case(0.02, celsius)
        omega = 2 * math.pi * np.array([2.0e9, 2.65e9])
        branch = 50 + 1j * omega * case["passives"]["lg_h"] + 1 / (1j * omega * 1.0)
        source_share = (1 / branch).real
        expected = 10 * np.log10(1 + (celsius + 273.15) / 290 * 0.02 / source_share)
        nf = amplifier.noise_figure_db(parameters, [2.0e9, 2.65e9])
        for value, known in zip(nf, expected):
            close(value, known, relative=1e-6)
    close(amplifier.noise_figure_db(build_parameters(shunt_case(0.02, 16.85)), [2.65e9])[0],
          10 * math.log10(2), relative=1e-6)


def test_diode_noise_limits():
    thermal = amplifier.BOLTZMANN * 300.15 / amplifier.ELECTRON_CHARGE
    # a bare junction in forward bias: shot noise 2 q I
    voltage = np.linspace(0.0, 0.8, 8001)
    current = 1e-15 * (np.exp(voltage / thermal) - 1)
    figures = amplifier.describing_function(voltage, current, 0.0, 0.6, thermal_v=thermal)
    close(figures["noise_a2_hz"], 2 * amplifier.ELECTRON_CHARGE * 1e-15 * math.exp(0.6 / thermal), relative=2e-3)
    # a resistor carrying a large swing: its thermal noise 4 k T / R, shot noise would be 100 times more
    voltage = np.linspace(-20.0, 20.0, 4001)
    figures = amplifier.describing_function(voltage, voltage / 100.0, 10.0, 0.0, thermal_v=thermal)
    close(figures["noise_a2_hz"], 4 * amplifier.BOLTZMANN * 300.15 / 100.0, relative=0.02)


def test_nf_extra_shunt_carries_only_its_shot_noise():
    parameters = build_parameters(shunt_case(1e-30, 16.85))
    close(amplifier.noise_figure_db(parameters, [2.65e9], rfin_extra_s=0.02)[0], 0.0, absolute=1e-9)
    current = 1e-3
    shot = 2 * amplifier.ELECTRON_CHARGE * current
    expected = 10 * math.log10(1 + shot / (4 * amplifier.BOLTZMANN * 290 / 50))
    nf = amplifier.noise_figure_db(parameters, [2.65e9], rfin_extra_s=0.02, rfin_extra_noise_a2_hz=shot)[0]
    close(nf, expected, relative=1e-6)


def test_nf_channel_noise_known():
    # matched by gm Ls / Cgs = 50 ohm with no other loss, half the channel noise reaches the drain
    # and F = 1 + gamma gm Rs (omega0 / omega_t)^2 T / 290
    case = noiseless_case()
    case["cascode"]["gamma"] = 1.0
    case["cascode"]["gout_s"] = 0.0
    case["cascode"]["cgd_f"] = 0.0
    nf = amplifier.noise_figure_db(build_parameters(case), [2.65e9])[0]
    omega_t = 0.05 / 1e-12
    excess = 0.05 * 50 * (OMEGA0 / omega_t) ** 2 * (27 + 273.15) / 290
    close(nf, 10 * math.log10(1 + excess), relative=1e-6)


def test_nf_fabricated_range():
    nf = amplifier.noise_figure_db(build_parameters(), [2.65e9])[0]
    if not 0.5 < nf < 4.0:
        raise AssertionError(f"NF {nf} dB of the fabricated stage is out of reason")


def test_extra_rfin_noise_raises_nf():
    parameters = build_parameters()
    plain = amplifier.noise_figure_db(parameters, [2.65e9])[0]
    noisy = amplifier.noise_figure_db(parameters, [2.65e9], rfin_extra_noise_a2_hz=1e-22)[0]
    if not noisy > plain + 0.1:
        raise AssertionError(f"shot noise at rfin moved NF only from {plain} to {noisy}")


# describing function

def test_resistor_describing_function():
    voltage = np.linspace(-3, 6, 901)
    for amplitude in (0.0, 0.1, 1.0, 4.0, 12.0):
        figures = amplifier.describing_function(voltage, voltage / 200.0, amplitude, 0.5)
        close(figures["g1_s"], 1 / 200.0, relative=1e-9)
        close(figures["gavg_s"], 1 / 200.0, relative=1e-9)
        close(figures["i0_a"], 0.5 / 200.0, relative=1e-9)


def test_half_wave_describing_function():
    voltage = np.linspace(-3, 6, 9001)
    current = np.maximum(voltage, 0) / 100.0
    figures = amplifier.describing_function(voltage, current, 2.0, 0.0)
    close(figures["g1_s"], 1 / 200.0, relative=1e-4)
    close(figures["i0_a"], 2.0 / (math.pi * 100.0), relative=1e-4)
    close(figures["gavg_s"], 1 / 200.0, relative=2e-3)


def test_diode_describing_function():
    voltage = np.linspace(-3, 6, 20001)
    saturation, vt = 1e-9, 0.1
    current = saturation * (np.exp(voltage / vt) - 1)
    for amplitude, offset in ((0.05, 0.2), (0.3, 0.5), (0.8, 0.1)):
        figures = amplifier.describing_function(voltage, current, amplitude, offset)
        a = amplitude / vt
        scale = saturation * math.exp(offset / vt)
        close(figures["g1_s"], 2 * scale * special.i1(a) / amplitude, relative=1e-4)
        close(figures["i0_a"], scale * special.i0(a) - saturation, relative=1e-4)
        close(figures["gavg_s"], scale / vt * special.i0(a), relative=1e-4)


# interferer

def linear_protection_parameters(case, resistance):
    # the protection a plain resistance at every frequency, amplitude and blocker level
    parameters = build_parameters(case)
    put_complex(parameters, "protection.y", np.full(len(FREQUENCY_HZ), 1 / resistance + 0j))
    put_large_signal(parameters, case, parameters["protection.y_real"], parameters["protection.y_imag"],
                     square_law=False)
    parameters["protection_blocker.y_real"] = [1 / resistance] * 3
    parameters["protection_blocker.y_imag"] = [0.0] * 3
    parameters["protection_blocker.mean_current_a"] = [0.0] * 3
    return parameters


def test_interferer_linear_protection():
    # a linear cell and a protection of 500 ohm at every amplitude: the blocker solves the small-signal
    # network, rfin keeps its bias, and the probe sees the small-signal S21
    case = ideal_case()
    case["cascode"]["gm_s"] = 0.05
    resistance = 500.0
    parameters = linear_protection_parameters(case, resistance)

    omega = 2 * math.pi * 2.5e9
    lg = case["passives"]["lg_h"]
    gate = 1 / (1 / (1j * omega * 1e-12) + 1j * omega * 1e-9 + 0.05 * 1e-9 / 1e-12)
    drive = 50 + 1j * omega * lg + 1 / (1j * omega * 1.0)
    small = amplifier.figures(parameters)["s21_db"]
    # the gate stays inside the cell's table, past which its current is held; the lossless drain
    # leaves the table too, but there the current follows the edge's slope, which is exact here
    rows = amplifier.interferer(parameters, [-10.0, 0.0])
    for row in rows:
        if not (-1.5 < row["trough_v"] and row["peak_v"] < 3.5):
            raise AssertionError(f"the gate leaves the table at {row['level_dbm']} dBm")
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (row["level_dbm"] / 10))
        close(row["amplitude_v"], emf / abs(1 + drive * (1 / resistance + gate)), relative=1e-6)
        close(row["offset_v"], 0.62, relative=1e-9)
        close(row["g1_s"], 1 / resistance, relative=1e-9)
        close(row["s21_db"], small, absolute=1e-9)
        close(row["peak_v"], row["offset_v"] + row["amplitude_v"], relative=1e-12)
        close(row["trough_v"], row["offset_v"] - row["amplitude_v"], relative=1e-12)


def test_interferer_linear_with_band():
    # as the linear case above with the off band's branch beside cgs: the blocker's solve must see it
    case = band_case(off={"branch_f": 0.3e-12})
    case["cascode"]["gm_s"] = 0.05
    resistance = 500.0
    parameters = linear_protection_parameters(case, resistance)

    omega = 2 * math.pi * 2.5e9
    gate = 1 / stage_impedance(2.5e9, 1e-12, 0.05, 1e-9, 1j * omega * 0.3e-12)
    drive = 50 + 1j * omega * case["passives"]["lg_h"] + 1 / (1j * omega * 1.0)
    small = amplifier.figures(parameters)["s21_db"]
    for row in amplifier.interferer(parameters, [-10.0, 0.0]):
        emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (row["level_dbm"] / 10))
        close(row["amplitude_v"], emf / abs(1 + drive * (1 / resistance + gate)), relative=1e-6)
        close(row["s21_db"], small, absolute=1e-9)


def test_interferer_diodes():
    parameters = build_parameters()
    rows = amplifier.interferer(parameters, [0.0, 10.0, 20.0, 31.0])
    peaks = [row["peak_v"] for row in rows]
    if not all(later > earlier for earlier, later in zip(peaks, peaks[1:])):
        raise AssertionError(f"rfin peaks do not rise with the level: {peaks}")
    if not rows[-1]["s21_db"] < rows[0]["s21_db"] - 3:
        raise AssertionError("the probe's gain does not fall under a 31 dBm blocker")
    if not rows[-1]["offset_v"] < 0.62:
        raise AssertionError("the protection's mean current does not pull rfin's bias down")
    if rows[0]["clamp_follows"]:
        raise AssertionError("a 1.5 ns clamp is said to follow a 400 ps interferer")


def test_clamp_quarter_period():
    parameters = build_parameters()
    parameters["clamp.delay_s"] = 50e-12
    row = amplifier.interferer(parameters, [0.0])[0]
    close(row["period_s"], 400e-12)
    if not row["clamp_follows"]:
        raise AssertionError("a 50 ps clamp is said not to follow a 400 ps interferer")


def test_worst_in_both_orders():
    rows = [
        {"level_dbm": 10.0, "peak_v": 1.5, "s21_db": 15.0, "nf_db": 2.0},
        {"level_dbm": 20.0, "peak_v": 3.5, "s21_db": 9.0, "nf_db": 5.0},
        {"level_dbm": 30.0, "peak_v": 2.5, "s21_db": 12.0, "nf_db": 3.0},
    ]
    for order in (rows, rows[::-1]):
        worst = amplifier.interferer_worst(order)
        close(worst["peak_v"], 3.5)
        close(worst["peak_level_dbm"], 20.0)
        close(worst["s21_least_db"], 9.0)
        close(worst["nf_most_db"], 5.0)
    raises(lambda: amplifier.interferer_worst([]), "no interferer")
    raises(lambda: amplifier.interferer_worst([{"level_dbm": 0.0, "peak_v": float("nan"),
                                               "s21_db": 1.0, "nf_db": 1.0}]), "peak_v")


# touchstone

def test_touchstone_round_trip():
    parameters = build_parameters()
    with tempfile.TemporaryDirectory() as folder:
        path = amplifier.write_touchstone(parameters, folder)
        read = skrf.Network(str(path))
    network = amplifier.s_parameters(parameters)
    if read.s.shape != (401, 2, 2):
        raise AssertionError(f"touchstone holds {read.s.shape}")
    if not np.allclose(read.s, network.s, rtol=1e-9, atol=1e-12):
        raise AssertionError("touchstone S differs from the model")
    close(read.f[0], 1.0e9)


# garbled input

# band switch

def band_case(off=None, on=None, **stage):
    case = ideal_case(**stage)
    case["band"] = {"off": off or {}, "on": on or {}}
    return case


def stage_impedance(frequency_hz, cgs, gm, ls, branch):
    """Into the gate of a lossless stage with a branch beside cgs: i = (jw cgs + yb) vgs, vs = jw ls (i + gm vgs)."""
    omega = 2 * np.pi * np.asarray(frequency_hz)
    gate = 1j * omega * cgs + branch
    return 1 / gate + 1j * omega * ls + 1j * omega * ls * gm / gate


def test_band_capacitor_beside_cgs():
    frequency = np.array([2.0e9, 2.35e9, 3.0e9])
    parameters = build_parameters(band_case(on={"branch_f": 0.3e-12}))
    low = amplifier.band_state(parameters, True)
    impedance = amplifier.input_impedance(low, frequency)
    expected = stage_impedance(frequency, 1e-12, 0.05, 1e-9, 2j * np.pi * frequency * 0.3e-12)
    for value, known in zip(impedance, expected):
        close(value, known, relative=1e-6)
        # the real part is gm ls over cgs and cband together
        close(value.real, 0.05 * 1e-9 / 1.3e-12, relative=1e-6)
    for value in amplifier.input_impedance(parameters, frequency):
        close(value.real, 50.0, relative=1e-6)


def test_band_match_equations():
    case = band_case(on={"branch_f": 0.3e-12})
    lg = case["passives"]["lg_h"]
    match = amplifier.input_match(amplifier.band_state(build_parameters(case), True))
    close(match["band_f"], 0.3e-12, relative=1e-9)
    close(match["rs_ohm"], 0.05 * 1e-9 / 1.3e-12, relative=1e-6)
    close(match["f0_hz"], 1 / (2 * math.pi * math.sqrt((lg + 1e-9) * 1.3e-12)), relative=1e-6)
    close(match["f0_hz"], 2.65e9 / math.sqrt(1.3), relative=1e-6)
    # a capacitance from g to ground joins the shunt, one from s to ground does not
    case["band"]["off"] = {"gate_f": 40e-15, "source_f": 70e-15}
    match = amplifier.input_match(build_parameters(case))
    close(match["band_ground_f"], 40e-15, relative=1e-9)
    close(match["ctotal_f"], 40e-15, relative=1e-6)
    close(match["f0_hz"], 1 / (2 * math.pi * math.sqrt((lg + 1e-9) * 1.04e-12)), relative=1e-6)


def test_band_series_resistance():
    frequency = np.array([2.0e9, 2.35e9, 3.0e9])
    omega = 2 * np.pi * frequency
    parameters = build_parameters(band_case(on={"branch_f": 0.3e-12, "branch_ohm": 30.0}))
    impedance = amplifier.input_impedance(amplifier.band_state(parameters, True), frequency)
    branch = 1 / (30.0 + 1 / (1j * omega * 0.3e-12))
    for value, known in zip(impedance, stage_impedance(frequency, 1e-12, 0.05, 1e-9, branch)):
        close(value, known, relative=1e-6)
    # the branch's loss adds to the input's real part
    if not np.all(impedance.real > 0.05 * 1e-9 / 1.3e-12):
        raise AssertionError(f"the branch's 30 ohm did not raise the real part: {impedance.real}")


def test_band_ground_parts_placed():
    frequency = np.array([2.0e9, 2.65e9, 3.5e9])
    reference = ideal_case()
    reference["cascode"].update(cgx_f=40e-15, cs_f=70e-15)
    band = build_parameters(band_case(off={"gate_f": 40e-15, "source_f": 70e-15}))
    for value, known in zip(amplifier.input_impedance(band, frequency),
                            amplifier.input_impedance(build_parameters(reference), frequency)):
        close(value, known, relative=1e-9)
    swapped = build_parameters(band_case(off={"gate_f": 70e-15, "source_f": 40e-15}))
    if np.allclose(amplifier.input_impedance(swapped, frequency), amplifier.input_impedance(band, frequency)):
        raise AssertionError("the band's gate and source capacitances to ground are interchangeable")


def test_band_nodal_agrees_with_network():
    case = noiseless_case()
    case["band"] = {"off": {"branch_f": 17e-15, "gate_f": 28e-15, "source_f": 40e-15, "gate_s": 1e-4},
                    "on": {"branch_f": 0.21e-12, "branch_ohm": 30.0, "gate_f": 3e-15, "source_f": 65e-15}}
    frequency = np.array([2.3e9, 2.35e9, 2.65e9])
    parameters = build_parameters(case)
    # the off switch is not quite reciprocal, so s's entry from g differs from g's entry from s
    for part in ("_real", "_imag"):
        for row in parameters["band_off.y" + part]:
            row[1][0] *= 1.1
    for low_band in (False, True):
        tables = amplifier.band_state(parameters, low_band)
        network = amplifier.s_parameters(tables, frequency).s[:, 1, 0]
        for value, known in zip(amplifier.nodal_s21(tables, frequency), network):
            close(value, known, relative=1e-9)


def test_band_state_selects():
    parameters = build_parameters(band_case(off={"branch_f": 17e-15}, on={"branch_f": 0.21e-12}))
    close(amplifier.input_match(parameters)["band_f"], 17e-15, relative=1e-9)
    close(amplifier.input_match(amplifier.band_state(parameters, False))["band_f"], 17e-15, relative=1e-9)
    close(amplifier.input_match(amplifier.band_state(parameters, True))["band_f"], 0.21e-12, relative=1e-9)
    low = amplifier.band_state(parameters, True)
    if amplifier.figures(low)["s21_db"] == amplifier.figures(parameters)["s21_db"]:
        raise AssertionError("the low band gives the same S21 as the specification's band")


def test_band_noise_of_a_gate_conductance():
    # a band conductance at the gate makes the noise of the same shunt on rfin, whose nf is known
    frequency = [2.0e9, 2.65e9]
    for celsius in (16.85, 85.0):
        case = shunt_case(0.02, celsius)
        expected = amplifier.noise_figure_db(build_parameters(case), frequency)
        case["bias"]["r_ohm"] = 1e30
        case["band"] = {"off": {"gate_s": 0.02}, "on": {}}
        for value, known in zip(amplifier.noise_figure_db(build_parameters(case), frequency), expected):
            close(value, known, relative=1e-6)
        close(expected[1], 10 * math.log10(1 + (celsius + 273.15) / 290), relative=1e-6)


def test_band_noise_between_gate_and_source():
    # with ls far below the source's impedance the branch from g to s acts as one from g to ground
    frequency = [2.0e9, 2.65e9]
    case = shunt_case(0.02, 16.85)
    case["passives"]["ls_h"] = 1e-15
    expected = 10 * math.log10(2)
    case["bias"]["r_ohm"] = 1e30
    case["band"] = {"off": {"branch_s": 0.02}, "on": {}}
    for value in amplifier.noise_figure_db(build_parameters(case), frequency):
        close(value, expected, relative=1e-4)
    case["band"] = {"off": {"branch_s": 0.04}, "on": {}}
    for value in amplifier.noise_figure_db(build_parameters(case), frequency):
        close(value, 10 * math.log10(3), relative=1e-4)


def test_band_lossless_is_noiseless():
    case = noiseless_case()
    case["band"] = {"off": {"branch_f": 17e-15, "gate_f": 28e-15}, "on": {"branch_f": 0.21e-12, "source_f": 65e-15}}
    for low_band in (False, True):
        nf = amplifier.noise_figure_db(amplifier.band_state(build_parameters(case), low_band), [2.35e9, 2.65e9])
        for value in nf:
            close(value, 0.0, absolute=1e-9)


def test_band_missing_or_garbled():
    for key, words in (("band_on.y_real", ("band_on.y_real", "missing")),
                       ("band_off.y_imag", ("band_off.y_imag", "missing"))):
        parameters = build_parameters()
        del parameters[key]
        raises(lambda: amplifier.figures(parameters), *words)
    parameters = build_parameters()
    parameters["band_on.y_real"] = [row[0] for row in parameters["band_on.y_real"]]
    raises(lambda: amplifier.band_state(parameters, True), "band_on.y_real", "shape")
    parameters = build_parameters()
    parameters["band_off.y_imag"][7][0][1] = float("nan")
    raises(lambda: amplifier.figures(parameters), "band_off.y_imag", "NaN")
    parameters = build_parameters()
    parameters["band_on.y_real"][7][1][1] = "garbled"
    raises(lambda: amplifier.band_state(parameters, True), "band_on.y_real")


def test_missing_key():
    parameters = build_parameters()
    del parameters["protection.y_imag"]
    raises(lambda: amplifier.s_parameters(parameters), "protection.y_imag", "missing")


def test_wrong_length():
    parameters = build_parameters()
    parameters["protection.y_real"] = parameters["protection.y_real"][:-1]
    raises(lambda: amplifier.figures(parameters), "protection.y_real")
    parameters = build_parameters()
    parameters["cascode.drain_noise_a2_hz"] = parameters["cascode.drain_noise_a2_hz"][:200]
    raises(lambda: amplifier.figures(parameters), "cascode.drain_noise_a2_hz")


def test_nan():
    parameters = build_parameters()
    parameters["cascode.y_imag"][100][1][0] = float("nan")
    raises(lambda: amplifier.stage_parameters(parameters), "cascode.y_imag", "NaN")
    parameters = build_parameters()
    parameters["passives.lg_h"] = float("nan")
    raises(lambda: amplifier.figures(parameters), "passives.lg_h")


def test_text_in_table():
    parameters = build_parameters()
    parameters["bias.y_real"][3] = "garbled"
    raises(lambda: amplifier.figures(parameters), "bias.y_real")


def test_non_monotonic_grid():
    parameters = build_parameters()
    grid = parameters["frequency_hz"]
    grid[10], grid[11] = grid[11], grid[10]
    raises(lambda: amplifier.figures(parameters), "frequency_hz", "increasing")
    parameters = build_parameters()
    raises(lambda: amplifier.s_parameters(parameters, [2.7e9, 2.6e9]), "increasing")
    raises(lambda: amplifier.s_parameters(parameters, [0.5e9, 2.6e9]), "leaves")


def test_iv_not_increasing():
    parameters = build_parameters()
    parameters["protection_iv.voltage_v"][5] = parameters["protection_iv.voltage_v"][4]
    raises(lambda: amplifier.interferer(parameters, [0.0]), "protection_iv.voltage_v")


def run_tests(namespace):
    """Run every test_ function of a module's namespace and print one line each."""
    tests = [(name, function) for name, function in namespace.items()
             if name.startswith("test_") and callable(function)]
    passed = failed = 0
    for name, function in tests:
        try:
            function()
        except Exception:
            failed += 1
            print(f"FAIL  {name}")
            print(traceback.format_exc().rstrip())
        else:
            passed += 1
            print(f"pass  {name}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())

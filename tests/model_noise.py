#!/usr/bin/env python3
import copy
import dataclasses
import math
import pathlib
import sys

import numpy as np
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))

import amplifier  # noqa: E402
from model_equations import build_parameters, close, ideal_case, noiseless_case, put_large_signal, run_tests  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
OMEGA0 = 2 * math.pi * 2.65e9
FREQUENCIES_HZ = np.array([2.0e9, 2.65e9, 3.2e9])

# the ideal stage of the equation tests: matched by gm Ls / Cgs = 50 ohm
CGS, GM, LS = 1e-12, 0.05, 1e-9


def lossy_case(lg_q=1e15, onchip_q=1e15, celsius=27.0, ls=LS):
    case = ideal_case(ls=ls)
    case["temp_c"] = celsius
    case["passives"].update(lg_q=lg_q, onchip_q=onchip_q)
    return case


def reduced(case, **resistances):
    """The case's tables with some of the model's loss resistances set by hand."""
    return dataclasses.replace(amplifier.check_parameters(build_parameters(case)), **resistances)


def kelvin(case):
    return case["temp_c"] + 273.15


def source_side(case, omega):
    passives = case["passives"]
    lg_ohm = OMEGA0 * passives["lg_h"] / passives["lg_q"]
    return 50 + 1 / (1j * omega * passives["cdc_f"]) + 1j * omega * passives["lg_h"] + lg_ohm


def degeneration(case, omega, ls_ohm):
    return ls_ohm + 1j * omega * case["passives"]["ls_h"]


def loop(case, omega, ls_ohm=0.0):
    """Series loop from the source's EMF through Cgs and Ls, with the channel's feedback on Ls."""
    return (source_side(case, omega) + 1 / (1j * omega * CGS)
            + degeneration(case, omega, ls_ohm) * (1 + GM / (1j * omega * CGS)))


def supply(case, omega):
    decap = 1 / (case["supply"]["esr_ohm"] + 1 / (1j * omega * case["supply"]["c_f"]))
    feed = case["passives"]["feed_ohm"] + 1j * omega * case["passives"]["feed_h"]
    return 1 / (decap + 1 / feed)


def drain_noise_figure_db(case, omega, noise_a2_hz, ls_ohm=0.0):
    """NF of a noise current from the drain node to ground against the source at 290 K."""
    signal = np.abs(GM / (1j * omega * CGS * loop(case, omega, ls_ohm))) ** 2
    source = 4 * BOLTZMANN * 290 * 50 * signal
    return 10 * np.log10(1 + noise_a2_hz / source)


def model_nf(parameters, frequency_hz=FREQUENCIES_HZ, **keywords):
    return amplifier.noise_figure_db(parameters, frequency_hz, **keywords)


def each_close(values, expected, relative=1e-6):
    for value, known in zip(values, expected):
        close(value, known, relative=relative)


# losses of the three spirals

def test_losses_from_q():
    # 2 pi 2.65 GHz L / Q, worked by hand for the case's 8 nH at Q 30, 1 nH and 6 nH at Q 10
    tables = amplifier.check_parameters(build_parameters())
    close(tables.lg_ohm, 4.440118, relative=1e-6)
    close(tables.ls_ohm, 1.665044, relative=1e-6)
    close(tables.ld_ohm, 9.990265, relative=1e-6)


def test_lg_loss_in_s11():
    case = lossy_case(lg_q=30.0)
    omega = 2 * np.pi * FREQUENCIES_HZ
    inside = 1 / (1j * omega * CGS) + 1j * omega * LS + GM * LS / CGS
    impedance = source_side(case, omega) - 50 + inside
    expected = (impedance - 50) / (impedance + 50)
    s11 = amplifier.s_parameters(build_parameters(case), FREQUENCIES_HZ).s[:, 0, 0]
    each_close(s11, expected)
    lg_ohm = OMEGA0 * case["passives"]["lg_h"] / 30
    close(abs(s11[1]), lg_ohm / (100 + lg_ohm), relative=1e-6)


def test_lg_loss_noise():
    # the loss sits in series with the source, so F = 1 + T Rlg / (290 K 50 ohm) at any frequency
    for celsius in (27.0, 85.0):
        case = lossy_case(lg_q=30.0, celsius=celsius)
        lg_ohm = OMEGA0 * case["passives"]["lg_h"] / 30
        expected = 10 * math.log10(1 + kelvin(case) * lg_ohm / (290 * 50))
        each_close(model_nf(build_parameters(case)), [expected] * 3)


def test_ls_loss_in_input_impedance():
    case = lossy_case(onchip_q=10.0)
    omega = 2 * np.pi * FREQUENCIES_HZ
    ls_ohm = OMEGA0 * LS / 10
    expected = 1 / (1j * omega * CGS) + degeneration(case, omega, ls_ohm) * (1 + GM / (1j * omega * CGS))
    each_close(amplifier.input_impedance(build_parameters(case), FREQUENCIES_HZ), expected)


def test_ls_loss_noise():
    # Ls's loss is a voltage in the same series loop as the source's EMF, whatever gm feeds back
    for celsius in (27.0, 85.0):
        case = lossy_case(onchip_q=10.0, celsius=celsius)
        tables = reduced(case, ld_ohm=0.0)
        expected = 10 * math.log10(1 + kelvin(case) * tables.ls_ohm / (290 * 50))
        each_close(model_nf(tables), [expected] * 3)


def test_onchip_losses_in_s21():
    case = lossy_case(lg_q=30.0, onchip_q=10.0)
    cascode = case["cascode"]
    omega = 2 * np.pi * FREQUENCIES_HZ
    ls_ohm = OMEGA0 * LS / 10
    ld_ohm = OMEGA0 * case["passives"]["ld_h"] / 10
    drain_current = GM / (1j * omega * CGS) / loop(case, omega, ls_ohm)
    load = 1 / (1j * omega * cascode["cx_f"] + 1 / 50)
    ld_branch = ld_ohm + 1j * omega * case["passives"]["ld_h"] + supply(case, omega)
    outside = (1j * omega * cascode["cd_f"] + 1 / ld_branch
               + 1 / (1 / (1j * omega * cascode["cout_f"]) + load))
    out_v = -drain_current / outside * load / (1 / (1j * omega * cascode["cout_f"]) + load)
    each_close(amplifier.s_parameters(build_parameters(case), FREQUENCIES_HZ).s[:, 1, 0], 2 * out_v)


def test_ld_loss_noise():
    case = lossy_case(onchip_q=10.0)
    tables = reduced(case, ls_ohm=0.0)
    omega = 2 * np.pi * FREQUENCIES_HZ
    ld_ohm = OMEGA0 * case["passives"]["ld_h"] / 10
    branch = ld_ohm + 1j * omega * case["passives"]["ld_h"] + supply(case, omega)
    noise = 4 * BOLTZMANN * kelvin(case) * ld_ohm / np.abs(branch) ** 2
    each_close(model_nf(tables), drain_noise_figure_db(case, omega, noise))


def test_supply_noise_through_ld():
    # a 20 ohm decap with the feed opened by 1 H: only the supply node's resistance makes noise
    case = lossy_case()
    case["supply"] = {"c_f": 1.0, "esr_ohm": 20.0}
    case["passives"]["feed_h"] = 1.0
    omega = 2 * np.pi * FREQUENCIES_HZ
    node = supply(case, omega)
    close(node[1].real, 20.0, relative=1e-3)
    branch = 1j * omega * case["passives"]["ld_h"] + node
    noise = 4 * BOLTZMANN * kelvin(case) * node.real / np.abs(branch) ** 2
    expected = drain_noise_figure_db(case, omega, noise)
    each_close(model_nf(build_parameters(case)), expected)
    if not expected[1] > 0.05:
        raise AssertionError(f"the supply's share is only {expected[1]} dB, too small to test")


def test_drain_noise_off_match():
    # channel noise i from d to s: the drain carries i (1 - gm Zs / (j w Cgs Zloop)), so
    # F = 1 + T gamma |j w Cgs Zloop - gm Zs|^2 / (290 K 50 ohm gm), here with Ls off the match
    for ls in (LS, 0.6e-9):
        case = lossy_case(ls=ls)
        case["cascode"]["gamma"] = 1.3
        omega = 2 * np.pi * FREQUENCIES_HZ
        source = 1j * omega * ls
        zloop = (source_side(case, omega) + 1 / (1j * omega * CGS) + source * (1 + GM / (1j * omega * CGS)))
        excess = (kelvin(case) * 1.3 * np.abs(1j * omega * CGS * zloop - GM * source) ** 2
                  / (290 * 50 * GM))
        each_close(model_nf(build_parameters(case)), 10 * np.log10(1 + excess))


# junction noise under the interferer

def test_junction_shot_noise_with_swing():
    # an exponential junction forward over the whole cycle: 2 q I, with I0 of the swing
    thermal = 0.025
    voltage = np.linspace(0.0, 0.8, 8001)
    saturation = 1e-15
    current = saturation * (np.exp(voltage / thermal) - 1)
    offset, amplitude = 0.5, 0.15
    figures = amplifier.describing_function(voltage, current, amplitude, offset, thermal_v=thermal)
    a = amplitude / thermal
    scale = saturation * math.exp(offset / thermal)
    close(figures["noise_a2_hz"], 2 * CHARGE * (scale * special.i0(a) - saturation), relative=1e-4)
    close(figures["g1_s"], 2 * scale * special.i1(a) / amplitude, relative=1e-4)
    close(figures["gavg_s"], scale / thermal * special.i0(a), relative=1e-4)
    if not figures["gavg_s"] > 1.1 * figures["g1_s"]:
        raise AssertionError("g1 and the average conductance are too close to tell apart")


def series_diode(voltage, saturation, thermal, resistance):
    exponent = (voltage + saturation * resistance) / thermal
    argument = saturation * resistance / thermal * np.exp(exponent)
    return thermal / resistance * special.lambertw(argument).real - saturation


def test_junction_noise_through_series_resistance():
    # shot noise 2 k T / rj divided by (rj / (rj + Rs))^2, and 4 k T / Rs divided by (Rs / (rj + Rs))^2:
    # 2 q Vt (rj + 2 Rs) / (rj + Rs)^2, which is 1.5 q Vt / Rs where rj = Rs
    thermal, saturation, resistance = 0.025, 1e-15, 100.0
    voltage = np.linspace(0.0, 2.0, 40001)
    current = series_diode(voltage, saturation, thermal, resistance)
    for ratio in (10.0, 1.0, 0.02):
        junction = ratio * resistance
        level = thermal / junction
        offset = thermal * math.log(level / saturation + 1) + level * resistance
        figures = amplifier.describing_function(voltage, current, 0.0, offset, thermal_v=thermal)
        expected = 2 * CHARGE * thermal * (junction + 2 * resistance) / (junction + resistance) ** 2
        close(figures["noise_a2_hz"], expected, relative=2e-3)
    close(1.5 * CHARGE * thermal / resistance,
          2 * CHARGE * thermal * 3 * resistance / (2 * resistance) ** 2, relative=1e-12)


def rectifier(knee_v, resistance):
    voltage = np.linspace(-3.0, 6.0, 9001)
    return voltage, np.maximum(voltage - knee_v, 0) / resistance


def rectifier_figures(offset_v, amplitude_v, knee_v, resistance):
    """A PWL rectifier conducting over +-theta of the cycle, by hand."""
    cosine = (knee_v - offset_v) / amplitude_v
    if cosine >= 1:
        return 0.0, 0.0, 0.0
    theta = math.acos(max(cosine, -1.0))
    g1 = (theta - math.sin(theta) * math.cos(theta)) / (math.pi * resistance)
    gavg = theta / (math.pi * resistance)
    i0 = amplitude_v * (math.sin(theta) - theta * math.cos(theta)) / (math.pi * resistance)
    return g1, gavg, i0


def test_rectifier_describing_function():
    # conducting over two thirds of the cycle: g1 = (2 pi / 3 + sqrt(3) / 4) / (pi R), gavg = 2 / (3 R)
    voltage, current = rectifier(0.0, 100.0)
    figures = amplifier.describing_function(voltage, current, 2.0, 1.0)
    close(figures["g1_s"], (2 * math.pi / 3 + math.sqrt(3) / 4) / (math.pi * 100.0), relative=1e-3)
    close(figures["gavg_s"], 2 / 300.0, relative=3e-3)
    close(figures["i0_a"], 2.0 * (math.sqrt(3) / 2 + math.pi / 3) / (math.pi * 100.0), relative=1e-3)
    g1, gavg, i0 = rectifier_figures(1.0, 2.0, 0.0, 100.0)
    close(figures["g1_s"], g1, relative=1e-3)


def flat_protection(parameters):
    """The protection's blocker table held at its small-signal admittance, with no mean current."""
    at = int(np.argmin(np.abs(np.asarray(parameters["frequency_hz"]) - amplifier.INTERFERER_HZ)))
    small = complex(parameters["protection.y_real"][at], parameters["protection.y_imag"][at])
    parameters.update({"protection_blocker.y_real": [small.real] * 3,
                       "protection_blocker.y_imag": [small.imag] * 3,
                       "protection_blocker.mean_current_a": [0.0] * 3})
    return small


def test_interferer_takes_protection_first_harmonic():
    # a linear cell and rb of 0 leave the protection's first harmonic y(A) as the only
    # nonlinearity: A |1 + Zdrive (Ygate + y(A))| = emf, with y interpolated in the table
    case = ideal_case()
    case["bias"]["dc_resistance_ohm"] = 0.0
    parameters = build_parameters(case)
    put_large_signal(parameters, case, parameters["protection.y_real"], parameters["protection.y_imag"],
                     square_law=False)
    amplitudes = [1.0, 3.0, 10.0]
    conductance = [2e-3, 8e-3, 20e-3]
    parameters.update({"protection_blocker.amplitude_v": amplitudes,
                       "protection_blocker.y_real": conductance,
                       "protection_blocker.y_imag": [0.0] * 3,
                       "protection_blocker.mean_current_a": [0.0] * 3})

    omega = 2 * math.pi * 2.5e9
    drive = 50 + 1 / (1j * omega * 1.0) + 1j * omega * case["passives"]["lg_h"]
    gate = 1 / (1 / (1j * omega * CGS) + 1j * omega * LS + GM * LS / CGS)
    rows = amplifier.interferer(parameters, [0.0, 5.0, 10.0])
    for row in rows:
        amplitude = row["amplitude_v"]
        first = np.interp(amplitude, [0.0] + amplitudes, [0.0] + conductance)
        close(row["offset_v"], case["cascode"]["gate_v"], relative=1e-6)
        close(row["g1_s"], first, relative=1e-3)
        close(amplitude * abs(1 + drive * (gate + first)), row["emf_v"], relative=1e-4)
    if not rows[-1]["g1_s"] > 2 * rows[0]["g1_s"]:
        raise AssertionError("the levels do not reach apart on the protection's table")


def square_law_fundamental(scale, overdrive, amplitude):
    """Fundamental of k max(0, x0 + A cos t)^2, conducting over |t| < tc with cos tc = -x0 / A."""
    angle = math.acos(max(-overdrive / amplitude, -1.0))
    sine = math.sin(angle)
    return 2 * scale / math.pi * (overdrive ** 2 * sine
                                  + 2 * overdrive * amplitude * (angle / 2 + math.sin(2 * angle) / 4)
                                  + amplitude ** 2 * (sine - sine ** 3 / 3))


def test_stage_fundamental_under_blocker():
    # a square-law cell cut off over part of the cycle, its source held by a negligible ls and
    # its drain free of gds: the drain swings by the fundamental over the drain's admittance,
    # some 2 dB above what the cycle's averaged gm would give
    case = ideal_case(ls=1e-15)
    case["bias"]["dc_resistance_ohm"] = 0.0
    parameters = build_parameters(case)
    small = flat_protection(parameters)
    large = amplifier.check_large_signal(parameters)
    drain_s = amplifier._Blocker(large).drain_s[0]

    omega = 2 * math.pi * 2.5e9
    drive = 50 + 1 / (1j * omega * 1.0) + 1j * omega * case["passives"]["lg_h"]
    current = case["cascode"]["drain_current_a"]
    scale = GM ** 2 / (4 * current)
    overdrive = 2 * current / GM
    apart = 0.0
    for row in amplifier.interferer(parameters, [-10.0, -5.0, 0.0]):
        amplitude = row["emf_v"] / abs(1 + drive * (1j * omega * CGS + small))
        close(row["amplitude_v"], amplitude, relative=1e-3)
        fundamental = square_law_fundamental(scale, overdrive, amplitude)
        close(row["drain_amplitude_v"], fundamental / abs(drain_s), relative=1e-2)
        angle = math.acos(max(-overdrive / amplitude, -1.0))
        averaged = 2 * scale / math.pi * (overdrive * angle + amplitude * math.sin(angle)) * amplitude
        apart = max(apart, averaged / fundamental - 1)
    if apart < 0.15:
        raise AssertionError(f"the fundamental and the averaged gm differ by only {apart:.1%}")


def test_interferer_junction_noise():
    # every noise current enters at rfin when Lg is negligible and the stage is noiseless, so
    # F - 1 is their sum against 4 k 290 K Re(1 / Zsource) whatever the gain
    case = noiseless_case()
    case["bias"]["r_ohm"] = 1e30
    case["passives"]["lg_h"] = 1e-15
    parameters = build_parameters(case)
    tables = amplifier.check_parameters(parameters)
    temp_k = kelvin(case)
    branch = 50 + 1 / (1j * OMEGA0 * 1.0) + 1j * OMEGA0 * 1e-15
    source = 4 * BOLTZMANN * 290 * (1 / branch).real
    protection = tables.at("protection_y", 2.65e9).real
    largest = 0.0
    for row in amplifier.interferer(parameters, [0.0, 20.0, 31.0]):
        junction = amplifier.describing_function(
            tables.iv_voltage_v, tables.iv_current_a, row["amplitude_v"], row["offset_v"],
            thermal_v=BOLTZMANN * temp_k / CHARGE)["noise_a2_hz"]
        thermal = 4 * BOLTZMANN * temp_k * (protection + 1e-30)
        close(row["nf_db"], 10 * math.log10(1 + (thermal + junction) / source), relative=1e-6)
        largest = max(largest, junction / source)
    if largest < 0.05:
        raise AssertionError(f"the junctions add only {largest:.3f} of the source's noise")


# clamp edge

def test_clamp_edge_quarter_period():
    parameters = build_parameters()
    for delay_s, follows in ((99e-12, True), (101e-12, False)):
        parameters["clamp.delay_s"] = delay_s
        row = amplifier.interferer(parameters, [0.0])[0]
        if row["clamp_follows"] is not follows:
            raise AssertionError(f"a {delay_s * 1e12:g} ps clamp is said {'not ' if follows else ''}"
                                 "to follow a 2.5 GHz interferer, whose quarter period is 100 ps")


def main():
    return run_tests(globals())


if __name__ == "__main__":
    sys.exit(main())

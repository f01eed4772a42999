#!/usr/bin/env python3
import math
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "cases"
MISSES = CASES / "misses"
TIMEOUT_SECONDS = 600

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


def attenuator_nf_db(celsius):
    return 10 * math.log10(1 + (celsius + 273.15) / 290)


# name: (deck, temperature in C, {figure: (low, high)}), or a window of None where the deck must fail
CASE_TABLE = {
    "hbm_short": ("hbm_short.sp", 27, {"ipeak_a": (1.2, 1.48)}),
    "minimum_rlc_22": ("minimum_rlc_22.sp", 27, {"minimum_ghz": (2.195, 2.205)}),
    "minimum_rlc_28": ("minimum_rlc_28.sp", 27, {"minimum_ghz": (2.795, 2.805)}),
    "minimum_below_sweep": ("minimum_below_sweep.sp", 27, None),
    "minimum_two_points": ("minimum_two_points.sp", 27, None),
    "noise_attenuator_27": ("noise_attenuator.sp", 27,
                            {"nf_db": (attenuator_nf_db(27) - 0.05, attenuator_nf_db(27) + 0.05)}),
    "noise_attenuator_85": ("noise_attenuator.sp", 85,
                            {"nf_db": (attenuator_nf_db(85) - 0.05, attenuator_nf_db(85) + 0.05)}),
    "noise_sweep_rc": ("noise_sweep_rc.sp", 27, {"nf_2300_db": (1.838, 1.848), "nf_2350_db": (1.806, 1.816),
                                                 "nf_2400_db": (1.775, 1.785)}),
    "noise_sweep_missing_node": ("noise_sweep_missing_node.sp", 27, None),
    "noise_sweep_no_points": ("noise_sweep_no_points.sp", 27, None),
    "tone_attenuator": ("tone_attenuator.sp", 27, {"gain_db": (-3.06, -2.96)}),
    "tone_past_end": ("tone_past_end.sp", 27, None),
    "tone_two_tones": ("tone_two_tones.sp", 27, {"gain_db": (-0.03, 0.03)}),
    "tone_two_tones_blocker": ("tone_two_tones_blocker.sp", 27, {"gain_db": (-0.03, 0.03)}),
    "tone_missing_node": ("tone_missing_node.sp", 27, None),
    "tone_steps_attenuator": ("tone_steps_attenuator.sp", 27,
                              {"last_level_dbm": (-15.001, -14.999), "last_gain_db": (-3.06, -2.96)}),
    "tone_steps_past_end": ("tone_steps_past_end.sp", 27, None),
    "tone_steps_long_window": ("tone_steps_long_window.sp", 27, None),
    "tone_steps_missing_node": ("tone_steps_missing_node.sp", 27, None),
    "peak_positive": ("peak_positive.sp", 27, {"vpeak_v": (1.19, 1.21)}),
    "peak_negative": ("peak_negative.sp", 27, {"vpeak_v": (1.19, 1.21)}),
    "rollett_attenuator": ("rollett_attenuator.sp", 27, {"kmin": (1.24, 1.26)}),
    "average_resistor": ("average_resistor.sp", 27, {"current_ma": (0.89, 0.90)}),
    "admittance_rc": ("admittance_rc.sp", 27, {"c_ff": (99.0, 101.0), "g_us": (99.0, 101.0)}),
    "admittance_reference_rc": ("admittance_reference_rc.sp", 27, {"c_ff": (99.0, 101.0), "g_us": (99.0, 101.0)}),
    "admittance_reference_missing": ("admittance_reference_missing.sp", 27, None),
    "capacitance_rc": ("capacitance_rc.sp", 27, {"c_pf": (99.0, 101.0)}),
    "capacitance_sense_missing": ("capacitance_sense_missing.sp", 27, None),
    "protection_current": ("protection_current.sp", 27, {"iprot_ua": (3.55, 3.65)}),
    "gate_resistor": ("gate_resistor.sp", 27, {"gate_low_ua": (2.58, 2.62), "gate_high_ua": (4.96, 5.04)}),
    "gate_short_sweep": ("gate_short_sweep.sp", 27, None),
    "wake_exponential": ("wake_exponential.sp", 27, {"wake_ns": (221.5, 224.5)}),
    "wake_too_slow": ("wake_too_slow.sp", 27, None),
    "wake_past_end": ("wake_past_end.sp", 27, None),
    "path_resistor": ("path_resistor.sp", 27, {"path_v": (-134.2, -133.5), "path_ohm": (99.0, 101.0)}),
    "path_resistor_dc": ("path_resistor_dc.sp", 27, {"low_v": (17.4, 17.6), "low_ohm": (49.5, 50.5),
                                                     "high_v": (69.5, 70.5), "high_ohm": (198.0, 202.0)}),
    "path_short": ("path_short.sp", 27, None),
    "path_garbled": ("path_garbled.sp", 27, None),
    "operating_point_divider": ("operating_point_divider.sp", 27,
                                {"rfin_op_v": (0.599, 0.601), "supply_op_ma": (1.595, 1.605),
                                 "rfin_held_v": (0.899, 0.901), "supply_held_ma": (0.797, 0.803),
                                 "rfin_shift_mv": (299.0, 301.0), "supply_shift_pct": (49.7, 50.3)}),
    "operating_point_unchanged": ("operating_point_unchanged.sp", 27,
                                  {"rfin_shift_mv": (0.0, 0.01), "supply_shift_pct": (0.0, 0.01)}),
    "operating_point_start": ("operating_point_start.sp", 27,
                              {"start_v": (-0.001, 0.001), "supply_shift_pct": (0.0, 0.01)}),
    "operating_point_no_rfin": ("operating_point_no_rfin.sp", 27, None),
    "operating_point_past_end": ("operating_point_past_end.sp", 27, None),
    "spread_three_waves": ("spread_three_waves.sp", 27, {"spread_v": (1.29, 1.31)}),
    "spread_other_order": ("spread_other_order.sp", 27, {"spread_v": (1.29, 1.31)}),
    "spread_missing_node": ("spread_missing_node.sp", 27, None),
    "metal_current_down": ("metal_current_down.sp", 27,
                           {"metal_up_a": (0.099, 0.101), "metal_down_a": (0.398, 0.402),
                            "metal_a_um": (0.0995, 0.1005)}),
    "metal_current_up": ("metal_current_up.sp", 27, {"metal_a_um": (0.249, 0.251)}),
    "metal_current_no_widths": ("metal_current_no_widths.sp", 27, None),
}


def parse_figures(text):
    """Every 'name = value' line; a value that is no number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ValueError(f"{name} has no number: {value!r}") from error
        if not math.isfinite(figures[name]):
            raise ValueError(f"{name} is not finite: {value}")
    return figures


def run_deck(name, deck, celsius):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    text = (CASES / deck).read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    (folder / "run.sp").write_text(f"{title}\n.temp {celsius}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=TIMEOUT_SECONDS)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE)
    return bool(failed), log


def judge(name, deck, celsius, windows):
    try:
        failed, log = run_deck(name, deck, celsius)
    except (OSError, subprocess.TimeoutExpired) as error:
        return False, f"could not run: {error}"
    if windows is None:
        if failed:
            return True, "failed as it must"
        return False, "ran clean, but it must fail"
    if failed:
        return False, "ngspice reported an error; see build/cases/" + name + "/run.log"
    try:
        figures = parse_figures(log)
    except ValueError as error:
        return False, str(error)
    notes = []
    passed = True
    for figure, (low, high) in windows.items():
        if figure not in figures:
            return False, f"{figure} was not printed"
        value = figures[figure]
        inside = low <= value <= high
        passed = passed and inside
        notes.append(f"{figure} = {value:.5g} (window {low:.5g} to {high:.5g})")
    return passed, ", ".join(notes)


def main():
    listed = set()
    if MISSES.exists():
        listed = {line.split()[0] for line in MISSES.read_text().splitlines()
                  if line.strip() and not line.startswith("#")}
    passed = failed = missed = 0
    for name, (deck, celsius, windows) in CASE_TABLE.items():
        ok, note = judge(name, deck, celsius, windows)
        if ok:
            passed += 1
            print(f"pass  {name}: {note}")
        elif name in listed:
            missed += 1
            print(f"miss  {name}: {note} (listed in tests/cases/misses)")
        else:
            failed += 1
            print(f"FAIL  {name}: {note}")
    unknown = listed - set(CASE_TABLE)
    for name in sorted(unknown):
        failed += 1
        print(f"FAIL  {name}: listed as a miss, but there is no such case")
    print(f"{missed} listed misses")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

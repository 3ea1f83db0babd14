import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import comparator, dacsw, decks, extracted, network, sampler, selfclk, tables, voltages
from .kit import KitError

# the part of a settling tail that is fitted, as fractions of the step still to go
SAMPLE_FIT = (1e-2, 1e-4)
BRANCH_FIT = (0.3, 1e-2)
SAMPLE_STEP_NS = 60.0
HOLD_NS = 260.0
BRANCH_STEP_NS = 270.0
END_NS = 330.0
TRACK_NS = 50.0
CODES = 1024


class PostError(Exception):
    pass


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PostError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise PostError(f"{path}: no waveform")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise PostError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise PostError(f"{path}: rows do not match the {len(names)} columns of its header")
    if not np.isfinite(data).all():
        raise PostError(f"{path}: a value is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def tail_tau(time, value, start, end, fit):
    """Time constant of the settling of value between start and end, fitted over the part of the tail whose
    distance from the final value lies between the two fractions of the step in fit, and the step."""
    inside = (time >= start) & (time <= end)
    if inside.sum() < 10:
        raise PostError(f"fewer than 10 points between {start * 1e9:g} and {end * 1e9:g} ns")
    t, v = time[inside], value[inside]
    step = v[-1] - np.interp(start, time, value)
    if abs(step) < 1e-6:
        raise PostError(f"no step between {start * 1e9:g} and {end * 1e9:g} ns")
    try:
        return network.tail_tau(t, v, fit), step
    except network.NetworkError as error:
        raise PostError(f"between {start * 1e9:g} and {end * 1e9:g} ns: {error}") from None


def error_pct(simulated, predicted):
    return abs(simulated - predicted) / predicted * 100


def design(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PostError(f"{path}: cannot read ({error})") from None


def subcircuit(text, name):
    """The lines of one .subckt of a netlist, from its .subckt line to its .ends."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return "\n".join(lines) + "\n"
    raise PostError(f"no .subckt {name} in the cells of the run")


def branch_prediction(sampler_netlist, array_netlist, corner_name, root="."):
    """Tails of branch 8's bottom plates at one corner in the network of the run's array, the comparator's input
    and the sampler's wiring on the top plate."""
    root = Path(root)
    try:
        entry = decks.corner(corner_name, root / "signoff" / "sar10.limits.toml")
        sizes, _, _ = dacsw.read(root / "build" / "dacsw" / "design.json")
        corner = dacsw.Corner(entry, root / "build" / "tables")
        comparator_f = dacsw.comparator_load(root / "build" / "comparator" / "design.json", corner_name)
        top_f = extracted.net_wiring(sampler_netlist, "top_p")
        return dacsw.network_prediction(sizes, array_netlist, corner, entry["cap"], comparator_f, top_f, BRANCH_FIT)
    except (decks.DeckError, dacsw.DacswError, extracted.NetlistError, tables.TablesError) as error:
        raise PostError(str(error)) from None


def settle(folder, corner, root="."):
    folder = Path(folder)
    waves = read_columns(folder / "settle.txt")
    time = waves["time"]
    figures = {}
    cells = (folder / "cells.spice").read_text()

    # predictions of this corner, the sampler's with its own wiring
    drawn, array = folder / "sampler_cell.spice", folder / "cdac_cell.spice"
    drawn.write_text(subcircuit(cells, "sampler"))
    array.write_text(subcircuit(cells, "cdac"))
    try:
        sampled = sampler.extracted_prediction(drawn, array, corner, SAMPLE_FIT, root)
    except sampler.SamplerError as error:
        raise PostError(str(error)) from None
    switches = design(Path(root) / "build" / "dacsw" / "design.json")
    try:
        banks = switches["prediction"][corner]
        rise_eq11, fall_eq11 = banks["tau_up_ns"][8], banks["tau_down_ns"][8]
    except (KeyError, IndexError, TypeError) as error:
        raise PostError(f"no prediction of the switch banks at {corner}: {error!r}") from None
    branch = branch_prediction(drawn, array, corner, root)
    rise_pred, fall_pred = branch["up_ns"] * 1e-9, branch["down_ns"] * 1e-9

    # sampling step, each side on its own: top_p rises to the top of the input range and top_n falls
    start, end = SAMPLE_STEP_NS * 1e-9, HOLD_NS * 1e-9 - 0.1e-9
    rise, _ = tail_tau(time, waves["v(top_p)"], start, end, SAMPLE_FIT)
    fall, _ = tail_tau(time, waves["v(top_n)"], start, end, SAMPLE_FIT)
    figures["tau_sample_rise_ns"] = rise * 1e9
    figures["tau_sample_fall_ns"] = fall * 1e9
    figures["tau_sample_eq10_rise_ns"] = sampled["tau_rise_ns"]
    figures["tau_sample_pred_rise_ns"] = sampled["net_rise_ns"]
    figures["tau_sample_pred_fall_ns"] = sampled["net_fall_ns"]
    figures["tau_sample_err_pct"] = max(error_pct(rise, sampled["net_rise_ns"] * 1e-9),
                                        error_pct(fall, sampled["net_fall_ns"] * 1e-9))

    # what is left of the differential step after the tracking time, in LSB of this step's full scale
    track = waves["v(top_p)"] - waves["v(top_n)"]
    final = np.interp(end, time, track)
    step = final - np.interp(start, time, track)
    left = final - np.interp((SAMPLE_STEP_NS + TRACK_NS) * 1e-9, time, track)
    full_scale = abs(step) * 10 ** (0.5 / 20)
    figures["sample_error_lsb"] = abs(left) / (full_scale / CODES)

    # branch 8 step towards vcm: bot_p8 falls through the rail nmos and bot_n8 rises through the rail pmos. The
    # bottom plates are fitted, whose tails are the rail switches' own; the top plates' tails also carry the
    # low-side plates, which float and at 125 C leak, so that their final value still moves after the step
    start, end = BRANCH_STEP_NS * 1e-9, END_NS * 1e-9 - 0.1e-9
    down, _ = tail_tau(time, waves["v(bot_p8)"], start, end, BRANCH_FIT)
    up, _ = tail_tau(time, waves["v(bot_n8)"], start, end, BRANCH_FIT)
    figures["tau_conv_down_ns"] = down * 1e9
    figures["tau_conv_up_ns"] = up * 1e9
    figures["tau_conv_eq11_down_ns"] = fall_eq11
    figures["tau_conv_eq11_up_ns"] = rise_eq11
    figures["tau_conv_pred_down_ns"] = fall_pred * 1e9
    figures["tau_conv_pred_up_ns"] = rise_pred * 1e9
    figures["tau_conv_err_pct"] = max(error_pct(down, fall_pred), error_pct(up, rise_pred))

    # the low-side plates started 0.3 V apart and must leave the track equal
    at = HOLD_NS * 1e-9 - 0.1e-9
    figures["lowtop_offset_mv"] = abs(np.interp(at, time, waves["v(lowtop_p)"])
                                      - np.interp(at, time, waves["v(lowtop_n)"])) * 1e3

    figures.update(device_voltage(folder, cells))
    return figures


def device_voltage(folder, cells):
    """Voltages across every kit device of the run's cells over the whole cycle, against the kit's stated maxima:
    the largest ratio, the largest junction voltage and the count of pairs not judged, with the worst, every failure,
    every accepted gate-to-bulk voltage and every pair not judged printed."""
    folder = Path(folder)
    try:
        report = voltages.check(cells + "\n" + (folder / "run.sp").read_text(), folder / "settle.raw",
                                source="cells.spice and run.sp")
    except (voltages.VoltageError, OSError) as error:
        raise PostError(str(error)) from None
    for item in report.judged:
        if not item.passed:
            print(f"failed: {voltages.line(item)}")
    for text in voltages.summary(report):
        print(text)
    figures = {"device_voltage": report.worst.ratio, "device_voltage_unjudged": len(report.unjudged)}
    if report.junction is not None:
        figures["device_junction_v"] = report.junction.volts
    return figures


def ktc(folder, corner, root="."):
    try:
        log = (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise PostError(f"{folder}/run.log: {error.strerror}") from None
    printed = decks.printed(log)
    if "noise_uv" not in printed:
        raise PostError(f"{folder}/run.log: no noise_uv")
    sampler_design = design(Path(root) / "build" / "sampler" / "design.json")
    try:
        predicted = sampler_design["prediction"][corner]["ktc_uv"]
    except KeyError as error:
        raise PostError(f"no kT/C prediction at {corner}: {error!r}") from None
    return {"noise_pred_uv": predicted, "noise_pred_err_pct": error_pct(printed["noise_uv"], predicted)}


OSC_PRINTED = ("f_corner_mhz", "f_ripple_mhz", "f_1v14_mhz", "f_1v20_mhz", "f_1v26_mhz", "drop_steady",
               "drop_ramp_1us", "drop_ramp_1ms", "ramp_middle_1us", "ramp_middle_1ms", "supply_corner")


def osc_printed(folder):
    """The osc deck's printout in a run folder."""
    try:
        log = (Path(folder) / "run.log").read_text()
    except OSError as error:
        raise PostError(f"{folder}/run.log: {error.strerror}") from None
    printed = decks.printed(log)
    missing = [name for name in OSC_PRINTED if name not in printed]
    if missing:
        raise PostError(f"{folder}/run.log: no {', '.join(missing)}")
    return printed


def osc_figures(printed, predicted_mhz, resistor_ohm):
    """Supply change, prediction error, ripple change, bias current and start-up of the self-clock."""
    frequencies = [printed[name] for name in ("f_1v14_mhz", "f_1v20_mhz", "f_1v26_mhz")]
    if min(frequencies + [printed["f_corner_mhz"], printed["f_ripple_mhz"]]) <= 0:
        raise PostError("a frequency of the osc bench is not positive")
    steady = printed["drop_steady"]
    if steady <= 0:
        raise PostError(f"no drop across the bias resistor in the first run ({steady:g} V)")

    # a ramp that did not take place would show the start-up of a step twice
    for name in ("ramp_middle_1us", "ramp_middle_1ms"):
        if abs(printed[name] / printed["supply_corner"] - 0.5) > 0.05:
            raise PostError(f"dvdd was {printed[name]:g} V halfway up the ramp of {name[12:]}, not half the supply")
    found = {
        "fchange_pct": (max(frequencies) - min(frequencies)) / printed["f_1v20_mhz"] * 100,
        "fchange_ripple_pct": abs(printed["f_ripple_mhz"] - printed["f_corner_mhz"]) / printed["f_corner_mhz"] * 100,
        "bias_ua": steady / resistor_ohm * 1e6,
        "startup_err_pct": max(abs(printed[name] - steady) / steady * 100 for name in ("drop_ramp_1us", "drop_ramp_1ms")),
    }

    # a study may run where the model finds no loop, and then has no prediction to compare
    if predicted_mhz is not None:
        found.update(f_pred_mhz=predicted_mhz, fpred_err_pct=error_pct(printed["f_corner_mhz"], predicted_mhz))
    return found


def bias_resistor_ohm(sizes, entry):
    try:
        return selfclk.BIAS_RES_UNITS * comparator.rppd_ohm(selfclk.RES_W_UM, sizes.resistor_um, entry["res"],
                                                            entry["temp"], comparator.rppd_law())
    except (comparator.ComparatorError, KitError) as error:
        raise PostError(str(error)) from None


def osc(folder, corner, root="."):
    """Figures of the osc deck against the prediction at the corner's own supply."""
    printed = osc_printed(folder)
    try:
        sizes, prediction = selfclk.read(Path(root) / "build" / "selfclk" / "design.json")
        entry = selfclk.corner_table(Path(root) / "signoff" / "sar10.limits.toml")[corner]
    except selfclk.SelfclkError as error:
        raise PostError(str(error)) from None
    except KeyError:
        raise PostError(f"no corner named {corner}") from None
    if corner not in prediction:
        raise PostError(f"no prediction of the self-clock at {corner}")
    supply = printed["supply_corner"]
    key = f"{supply:g}"
    if key not in prediction[corner]:
        raise PostError(f"no prediction of the self-clock at {corner} and {supply:g} V")
    figures = osc_figures(printed, prediction[corner][key]["frequency_mhz"], bias_resistor_ohm(sizes, entry))
    return {**figures, "bias_pred_ua": prediction[corner][key]["bias_ua"]}


BENCHES = {"settle": settle, "ktc": ktc, "osc": osc}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wetcap.post", description="Figures of a switch bench from its run folder.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    arguments = parser.parse_args(argv)
    folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        print(f"{arguments.bench}: SIGNOFF_DIR and SIGNOFF_CORNER must be set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments.bench](folder, corner)
    except (PostError, OSError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{arguments.bench}: {name} = {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

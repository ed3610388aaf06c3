import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

from klaxon import FULL_SCALE_PEAK, SETTLING_BAND, MeasurementError, run
from klaxon import netlist as spice

DESIGN = {
    "cs": 2.0e-12,            # sampling capacitor per side, MIM
    "cp": 0.3e-12,            # summing node, OTA input and wires
    "cc": 6.0e-12,            # Miller capacitor per side, MIM
    "cout": 4.0e-12,          # load in hold, the 2 pF MIM of the converter, the OTA's 1.5 pF, the CMFB and Cs on its summing node
    "cload": 2.5e-12,         # the same without the OTA's own output MIM, which the built netlist gives
    "gm1": 2.09e-3,           # input pair at tt
    "r_flip": 100.0,          # flip switch at ss_cold, 85 to 98 ohm
    "other_noise": 10e-6,     # CMFB, bias, vr and resets
    "tail_tt": 218e-6,
    "tail_ss_cold": 152e-6,
    "r_sum": 136.0,           # summing-node switch at ss_cold
    "i_sum": 8e-6,            # Cs dv/dt through it when p1e opens
    "r_input": 98.0,          # input switch at ss_cold, 1.2 V
    "k": 0.86,                # bootstrap charge-sharing ratio
    "vt_ss_cold": 0.9,        # nfet_01v8 threshold with its source near vcm
    "vdd_min": 1.62,
    "ripple_peak": 25e-3,
    "f_sample": 5e6,
    "spur_periods": 50,
    "spur_tone_bin": 21,
    "hd_switch_dbc": -80.0,
    "hd_ota_dbc": -74.0,
    "ota_cm_spur_dbfs": -68.0,
}

# hold state at ff, 1.62 V and 85 C as the loop testbench prints it (hold_op.txt, loop.txt) with the
# OTA and the flip switches extracted: the operating point, the drain noise of single devices at the
# bias of the OTA's own (A^2/Hz at 1 kHz and at 10 MHz), and the closed loop's noise bandwidth in Hz
# and its 1/f weight from 1 Hz
HOLD = {
    "gm_pair": 2.348e-3,
    "gm_second": 3.881e-3,
    "r_zero": 266.9,
    "r_flip": 73.3,
    "beta": 0.8687,
    "sid_pair_flicker": 3.214e-20,
    "sid_pair_thermal": 1.068e-22,
    "sid_load_flicker": 6.223e-21,
    "sid_load_thermal": 3.211e-23,
    "sid_second_thermal": 6.725e-23,
    "sid_sink_thermal": 7.605e-23,
    "bandwidth": 61.38e6,
    "log_bandwidth": 17.67,
}

SPECIFICATION = {"noise": 150e-6, "settle": 80e-9, "distortion_dbc": -66.0, "spur_dbfs": -60.0}

BOLTZMANN = 1.380649e-23
NOISE_KELVIN = 273.15 + 85

# cap_mim_m3_1 area capacitance in F/um^2 and edge growth dw in um per cap corner,
# as the kit's card gives them, with no perimeter term
MIM = {"nom": (2.00e-15, 0.150), "low": (1.78e-15, 0.055), "high": (2.23e-15, 0.245)}
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


def mim_capacitance(width, length, corner="nom", count=1):
    area, growth = MIM[corner]
    return count * area * (width + growth) * (length + growth)


def mim_scale(corner):
    return MIM[corner][0] / MIM["nom"][0]


def mim_pairs(path):
    """Total MIM capacitance at each corner between each pair of nets of a netlist."""
    totals = defaultdict(lambda: dict.fromkeys(MIM, 0.0))
    for line in spice.logical_lines(path):
        if line[0].lower() != "x":
            continue
        element = spice.parse_instance(line)
        if element.model != MIM_MODEL:
            continue
        try:
            width, length = float(element.parameters["w"]), float(element.parameters["l"])
            count = int(float(element.parameters.get("m", 1)))
        except (KeyError, ValueError):
            raise MeasurementError(f"{element.name} in {path} has no plain W, L and m in um") from None
        for corner in MIM:
            totals[tuple(sorted(element.nodes))][corner] += mim_capacitance(width, length, corner, count)
    return totals


def capacitor_pair(path):
    """The smaller side of the two largest MIM groups, such as the Cs or Cc pair of a cell."""
    groups = sorted(mim_pairs(path).values(), key=lambda group: group["nom"], reverse=True)
    if len(groups) < 2:
        raise MeasurementError(f"{path} holds no pair of {MIM_MODEL} groups")
    return min(groups[:2], key=lambda group: group["nom"])


def across_cs(cs, cp=0.0, kelvin=NOISE_KELVIN):
    """Differential kT/C across the sampling capacitors in track, as the noise testbench reads it.

    The input switch holds the bottom plate near its source, so the summing-node switch's noise
    charges Cs in parallel with the summing node's own capacitance cp.
    """
    return math.sqrt(2 * BOLTZMANN * kelvin / (cs + cp))


def closed_loop_bandwidth(frequency, gain, lowest=1.0):
    """Noise bandwidth in Hz of the closed loop T/(1 + T), and the integral of its power over f from
    the lowest frequency, which weights a 1/f density; below the grid the response is held at its
    first value."""
    import numpy as np

    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] < lowest:
        raise MeasurementError(f"the loop gain needs a rising grid of at least two frequencies from {lowest:g} Hz up")
    if abs(gain[-1]) > 0.1:
        raise MeasurementError(f"the loop gain is still {abs(gain[-1]):.3g} at {frequency[-1]:.4g} Hz, "
                               f"so its closed-loop bandwidth is cut short")
    response = np.abs(gain / (1 + gain)) ** 2

    def area(values, grid):
        return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))

    below = response[0] * (frequency[0] - lowest)
    log_below = response[0] * math.log(frequency[0] / lowest)
    return below + area(response, frequency), log_below + area(response / frequency, frequency)


def hold_terms(hold, cout, kelvin=NOISE_KELVIN):
    """Differential noise in hold of each group of devices, in V rms.

    A drain noise of S(f) = S_thermal + (S_1k - S_thermal) 1 kHz / f is read from single devices at
    the OTA's bias. The first stage's input noise S/gm1^2 reaches the output with a gain of 1/beta
    through the closed loop, whose noise bandwidth comes from the loop gain itself (wt/4 for a
    two-pole loop). A noise source at the gate of the second stage, divided by the first stage's
    gain gm1/(s Cc), sees the band-pass form of the loop, whose noise bandwidth is w2/4 with
    w2 = gm6/Cout; its flicker is held down by the first stage's gain. A switch in the feedback path
    sees the closed loop at unity gain.
    """
    four_kt = 4 * BOLTZMANN * kelvin
    beta, gm1, gm6 = hold["beta"], hold["gm_pair"], hold["gm_second"]
    second = gm6 / cout / 4

    def first_stage(device):
        thermal = hold[f"sid_{device}_thermal"]
        flicker = max(hold[f"sid_{device}_flicker"] - thermal, 0.0) * 1e3
        return (thermal * hold["bandwidth"] + flicker * hold["log_bandwidth"]) / (gm1 * beta) ** 2

    # two sides of every group
    return {"OTA input pair": math.sqrt(2 * first_stage("pair")),
            "OTA loads": math.sqrt(2 * first_stage("load")),
            "OTA tail and cascodes, common mode": 0.0,
            "OTA second stage": math.sqrt(2 * hold["sid_second_thermal"] / gm6 ** 2 * second),
            "OTA sinks": math.sqrt(2 * hold["sid_sink_thermal"] / gm6 ** 2 * second),
            "OTA Rz": math.sqrt(2 * four_kt * hold["r_zero"] * second),
            "flip switches": math.sqrt(2 * four_kt * hold["r_flip"] * hold["bandwidth"])}


def read_values(path, names):
    """The named values of an ngspice print of name = value lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, word = line.partition("=")
        if not equals:
            continue
        try:
            values[name.strip()] = float(word)
        except ValueError:
            raise MeasurementError(f"{path}: {line.strip()!r} is garbled") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} holds no {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_hold(folder):
    """The hold state of a loop testbench run: its operating point, device noise and closed-loop bandwidths."""
    from klaxon.loop import read_loop

    folder = Path(folder)
    hold = read_values(folder / "hold_op.txt", [name for name in HOLD if "bandwidth" not in name])
    for name, value in hold.items():
        if value <= 0 and name != "r_zero":
            raise MeasurementError(f"{folder / 'hold_op.txt'}: {name} = {value:g} can't be")
    frequency, gains = read_loop(folder / "loop.txt")
    hold["bandwidth"], hold["log_bandwidth"] = closed_loop_bandwidth(frequency, gains["loop_dm"])
    return hold


def quadrature(*terms):
    return math.sqrt(sum(term**2 for term in terms))


def feedback_factor(cs, cp):
    return cs / (cs + cp)


def unity_gain_hz(gm1, cc):
    return gm1 / (2 * math.pi * cc)


def slew_time(step, cc, tail):
    # each Cc gets half the tail while slewing, so the differential rate is tail/Cc
    return step * cc / tail


def time_constant(beta, unity_hz):
    return 1 / (beta * 2 * math.pi * unity_hz)


def time_constants(step, error):
    return math.log(step / error)


def in_phase_dbc(*levels):
    return 20 * math.log10(sum(10 ** (level / 20) for level in levels))


def dbfs(volts):
    return 20 * math.log10(volts / FULL_SCALE_PEAK)


def ron_modulation(design):
    """Fraction by which the supply ripple moves a boosted switch's resistance at ss_cold."""
    overdrive = design["k"] * design["vdd_min"] - design["vt_ss_cold"]
    return design["k"] * design["ripple_peak"] / overdrive


def capacitors(netlists):
    """Cs and Cc at each cap corner, from the built netlists where they exist."""
    found, sources = {}, {}
    for name, cell in (("cs", "sample_caps"), ("cc", "ota")):
        path = Path(netlists) / f"{cell}.spice" if netlists else None
        if path and path.is_file():
            found[name], sources[name] = capacitor_pair(path), str(path)
        else:
            found[name] = {corner: DESIGN[name] * mim_scale(corner) for corner in MIM}
            sources[name] = "the design table"
    if sources["cc"] == "the design table":
        found["cout"] = {corner: DESIGN["cout"] * mim_scale(corner) for corner in MIM}
    else:
        load = mim_pairs(sources["cc"]).get(("outp", "vss"), dict.fromkeys(MIM, 0.0))
        found["cout"] = {corner: DESIGN["cload"] * mim_scale(corner) + load[corner] for corner in MIM}
    return found, sources


def budget(design=DESIGN, caps=None, hold=None):
    """Each error share with its total against the specification."""
    if caps is None:
        caps = {name: {corner: design[name] * mim_scale(corner) for corner in MIM} for name in ("cs", "cc")}
    sections = []

    if hold is None:
        hold = HOLD
    noise = [("charge across Cs in track", across_cs(caps["cs"]["low"], design["cp"]))]
    cout = caps["cout"]["low"] if "cout" in caps else design["cout"] * mim_scale("low")
    noise += list(hold_terms(hold, cout).items())
    noise += [("CMFB, bias, vr, resets", design["other_noise"])]
    total = quadrature(*(value for _, value in noise))
    sections.append(("noise at 85 C, MIM low", "uV rms", 1e6, noise, ("total", total), SPECIFICATION["noise"]))

    step = FULL_SCALE_PEAK
    for corner, mim, tail in (("tt", "nom", design["tail_tt"]), ("ss_cold", "high", design["tail_ss_cold"])):
        cs, cc = caps["cs"][mim], caps["cc"][mim]
        tau = time_constant(feedback_factor(cs, design["cp"]), unity_gain_hz(design["gm1"], cc))
        count = time_constants(step, SETTLING_BAND)
        settle = [("slew", slew_time(step, cc, tail)), (f"linear, {count:.1f} tau of {tau * 1e9:.2f} ns", count * tau)]
        sections.append((f"settling at {corner}, MIM {mim}", "ns", 1e9, settle, ("total", settle[0][1] + settle[1][1]),
                         SPECIFICATION["settle"]))

    distortion = [("input switch", design["hd_switch_dbc"]), ("OTA", design["hd_ota_dbc"])]
    sections.append(("distortion at bin 61", "dBc", 1, distortion,
                     ("total in phase", in_phase_dbc(*(value for _, value in distortion))), SPECIFICATION["distortion_dbc"]))

    modulation = ron_modulation(design)
    cs = caps["cs"]["high"]
    slope = 2 * math.pi * design["f_sample"] * design["spur_tone_bin"] / design["spur_periods"] * FULL_SCALE_PEAK
    summing = modulation * design["r_sum"] * design["i_sum"]
    # each product of the ripple with the tone carries half of the modulated lag
    bootstrap = modulation * design["r_input"] * cs * slope / 2
    spur = [("summing-node switch, bins 10 and 18", dbfs(summing)),
            ("C3 of the input switch, bins 10 and 18", dbfs(bootstrap)),
            ("OTA common mode, bin 11", design["ota_cm_spur_dbfs"])]
    worst = max(dbfs(summing + bootstrap), design["ota_cm_spur_dbfs"])
    sections.append(("supply spur at ss_cold", "dBFS", 1, spur, ("worst bin", worst), SPECIFICATION["spur_dbfs"]))
    return sections


def table(sections):
    lines, misses = [], []
    for title, unit, scale, rows, (name, total), limit in sections:
        lines.append(f"{title:<44}{unit:>10}")
        lines += [f"  {row:<42}{value * scale:10.1f}" for row, value in rows]
        verdict = "meets" if total <= limit else "misses"
        lines.append(f"  {name:<42}{total * scale:10.1f}   limit {limit * scale:.1f}   {verdict}")
        if total > limit:
            misses.append(title)
    return lines, misses


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.budget")
    parser.add_argument("--netlists", default="build/xschem", help="folder of the built cell netlists")
    parser.add_argument("--hold", help="run folder of the loop testbench (hold_op.txt and loop.txt) for the OTA terms")
    options = parser.parse_args(arguments)

    caps, sources = capacitors(options.netlists)
    hold = read_hold(options.hold) if options.hold else HOLD
    lines, misses = table(budget(DESIGN, caps, hold))
    lines += [f"Cs from {sources['cs']}, Cc from {sources['cc']}, "
              f"hold state from {options.hold or 'the design table'}"]
    if misses:
        for line in lines:
            print(line)
        raise MeasurementError(f"the budget misses the specification in: {', '.join(misses)}")
    return lines


if __name__ == "__main__":
    sys.exit(run(main))

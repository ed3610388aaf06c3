import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from klaxon import MeasurementError, figure_lines, run
from klaxon import loop, model, noise, spectrum
from klaxon.records import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

PERIOD = 200e-9
SKIPPED = 6
INPUT_CENTRE = 0.9
TRANSISTOR_OPTIONS = "reltol=1e-5"
# one level a period, each after one of the other sign, as a tone near half the sample rate steps
STEPS = 12
SPAN = 0.3

# switch testbench: the load draws its current through 10 kohm, and track is read 2 ns before p1e falls
SINK_OHMS = 10e3
TRACK_READ = 93e-9
# the outputs are shorted while p1e is high, from 0.5 to 95.5 ns of the period
RESET_START = 0.5e-9
RESET_STOP = 95.5e-9
HOLD_START = 100.5e-9

RON_ORDER = 4
INVERSE_GAIN_ORDER = 4
TRANSFER_ORDER = 5
# a residue below this share of the previous sample is beyond the record's resolution
RESIDUE_FLOOR = 1e-7
# the specification states the noise at 85 C at every corner
NOISE_TEMPERATURE = 85

# ngspice only warns of the last three, and goes on with a false condition, a clipped value or no .ic
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|no such vector|"
                    r"^warning from checkvalid|^warning: (upper|lower) limit|ic on non-existent node",
                    re.IGNORECASE | re.MULTILINE)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def staircase(steps=STEPS, span=SPAN, skipped=SKIPPED):
    """Half the differential input level of each period: warm-up at zero, then +a, -a for a rising a."""
    levels = [0.0] * skipped + [0.0]
    for level in np.linspace(0.0, span, steps + 1)[1:]:
        levels += [float(level), -float(level)]
    return np.array(levels)


def levels_deck(levels, period=PERIOD):
    points = []
    for index, level in enumerate(levels):
        start = index * period
        points.append(f"{start + (1e-9 if index else 0.0):.6g} {level:.6f}")
        points.append(f"{start + period:.6g} {level:.6f}")
    return "* one level a period, written by klaxon.fit\nvlevel level 0 pwl(" + " ".join(points) + ")\n"


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def drop_subcircuits(text, names):
    """The text less the .subckt blocks of the given names, which the netlist of the run defines."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


def inline(path, folder, defined, seen=()):
    """A deck's lines with its .include files read in, from beside the deck or else from the run folder."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if not match:
            lines.append(line)
            continue
        name = match[1]
        target = (path.parent / name).resolve()
        if not target.exists():
            target = folder / name
        if not target.exists():
            raise MeasurementError(f"{path}: the include {name} is neither beside the deck nor in {folder}")
        if target in seen:
            continue
        lines.append(drop_subcircuits(inline(target, folder, defined, (*seen, target)), defined))
    return "\n".join(lines)


def assemble(deck, folder, header, netlist, temperature=None, options=None):
    """The deck as signoff runs one: its title, the corner's header, the cells, then its own lines.

    A temperature or options given here follow the header's, and ngspice takes the last of each.
    """
    defined = subcircuits(Path(netlist).read_text())
    title, *_ = deck.read_text().splitlines()
    body = inline(deck, folder, defined).split("\n", 1)[1]
    lines = [title, f".include {header}", f".include {netlist}"]
    if temperature is not None:
        lines.append(f".temp {temperature:g}")
    if options:
        lines.append(f".option {options}")
    path = folder / deck.name
    path.write_text("\n".join([*lines, body]) + "\n")
    return path


def simulate(deck, folder, header, netlist, minutes=30, temperature=None, options=None):
    """Run one deck in its own folder, and raise on any error of ngspice."""
    folder.mkdir(parents=True, exist_ok=True)
    path = assemble(deck, folder, header, netlist, temperature, options)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{path} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice exited with {done.returncode} on {path}; see {folder / 'run.log'}")
    if error := ERRORS.search(log):
        line = log[error.start():].splitlines()[0].strip()
        raise MeasurementError(f"{path}: {line}")
    return log


def printed(text, name, source):
    values = {key.lower(): word for key, word in VALUE.findall(text)}
    if name not in values:
        raise MeasurementError(f"{source} prints no {name}")
    try:
        value = float(values[name])
    except ValueError:
        raise MeasurementError(f"{source}: {name} = {values[name]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{source}: {name} is {value}")
    return value


def switch_resistance(record, levels, sink_ohms=SINK_OHMS, read=TRACK_READ, period=PERIOD, skipped=SKIPPED):
    """(input volts, ohms) of the switch in track, one point a level after the warm-up."""
    instants = np.arange(skipped, len(levels)) * period + read
    clock = record.at("v(p1)", instants)
    supply = np.max(record.column("v(p1)"))
    if np.any(clock < 0.9 * supply):
        raise MeasurementError(f"p1 is low at a track reading of {record.source}, so the switch is not in track there")
    source = record.at("v(in)", instants)
    drain = record.at("v(bot)", instants)
    current = (drain - record.at("v(sink)", instants)) / sink_ohms
    if np.any(current <= 0):
        raise MeasurementError(f"no current flows through the switch at a level of {record.source}")
    expected = INPUT_CENTRE + levels[skipped:]
    if np.max(np.abs(source - expected)) > 1e-3:
        raise MeasurementError(f"the input of {record.source} does not follow the staircase of levels")
    return source, (source - drain) / current


def hold_transfer(record, levels, skipped=SKIPPED):
    """(input, held output) differential at the converter's sampling instant, one point a level after the warm-up."""
    _, held = spectrum.sample(record, len(levels))
    return 2 * levels[skipped:], held[skipped:]


def inverse_gain(inputs, held, order=INVERSE_GAIN_ORDER, transfer_order=TRANSFER_ORDER):
    """Output offset and the polynomial of 1/T in the loop's output, from vo = vs * T / (1 + T) + offset."""
    transfer = np.polynomial.polynomial.polyfit(inputs, held, transfer_order)
    offset = float(transfer[0])
    moving = np.abs(inputs) > 0
    output = held[moving] - offset
    if np.any(output * inputs[moving] <= 0):
        raise MeasurementError("a held output has the opposite sign of its input, so the hold did not work")
    inverse = inputs[moving] / output - 1
    return offset, np.polynomial.polynomial.polyfit(output, inverse, order)


def slew_rate(record, inputs, held, skipped=SKIPPED, start=HOLD_START, spike=2e-9, period=PERIOD):
    """The output's ramp in the holds of the largest steps, from 20% to 60% of the held value, in V/s.

    The first 2 ns are passed over, since the flip switches share the sampled charge with the loads in
    a spike that reaches about a tenth of the step.
    """
    output = record.column("v(voutp)") - record.column("v(voutn)")
    largest = np.max(np.abs(held))
    rates = []
    for index, value in enumerate(held):
        if abs(value) < 0.8 * largest:
            continue
        begin = (skipped + index) * period + start + spike
        inside = (record.time >= begin) & (record.time <= begin + period / 4)
        time, ramp = record.time[inside], output[inside] * np.sign(value)
        crossings = []
        for share in (0.2, 0.6):
            above = np.flatnonzero(ramp >= share * abs(value))
            if not above.size or above[0] == 0:
                raise MeasurementError(f"the hold at {begin * 1e9:.1f} ns of {record.source} does not ramp through "
                                       f"{share:.0%} of its sample after its first 2 ns")
            first = above[0]
            fraction = (share * abs(value) - ramp[first - 1]) / (ramp[first] - ramp[first - 1])
            crossings.append(time[first - 1] + fraction * (time[first] - time[first - 1]))
        rates.append(0.4 * abs(value) / (crossings[1] - crossings[0]))
    if not rates:
        raise MeasurementError(f"{record.source} holds no large step to read the slew rate from")
    return float(np.max(rates))


def reset_time_constant(record, levels, skipped=SKIPPED, period=PERIOD):
    """Time constant of the output short, from the share of each held sample left when p1e falls."""
    _, held = spectrum.sample(record, len(levels))
    shares = []
    for index in range(skipped + 1, len(levels)):
        previous = held[index - 1]
        if abs(previous) < 0.3:
            continue
        instant = index * period + RESET_STOP - 1e-9
        left = float(record.at("v(voutp)", [instant])[0] - record.at("v(voutn)", [instant])[0])
        shares.append(abs(left / previous))
    if not shares:
        raise MeasurementError(f"{record.source} holds no sample above 0.3 V to read the reset from")
    share = max(float(np.median(shares)), RESIDUE_FLOOR)
    if share >= 1:
        raise MeasurementError(f"the output short leaves {share:.3g} of the previous sample, so it does not reset")
    return (RESET_STOP - RESET_START) / math.log(1 / share)


def second_pole(crossover, margin_deg):
    """The second pole of a two-pole loop with this crossover and phase margin."""
    if not 0 < margin_deg < 90:
        raise MeasurementError(f"a phase margin of {margin_deg:.2f} degrees does not fit a two-pole loop")
    return crossover / math.tan(math.radians(90 - margin_deg))


def figures_of(lines, names, source):
    text = "\n".join(lines)
    return {name: printed(text, name, source) for name in names}


def fit(folder, header, netlist):
    """Every block testbench of the model at this corner, and the parameters they give."""
    levels = staircase()
    parameters, figures = {}, {}

    # input switch and sampling capacitors
    place = folder / "switch"
    place.mkdir(parents=True, exist_ok=True)
    (place / "levels.inc").write_text(levels_deck(levels))
    log = simulate(BENCHES / "model" / "switch.sp", place, header, netlist)
    inputs, ohms = switch_resistance(read_wrdata(place / "switch.txt"), levels)
    order = np.argsort(inputs)
    with open(folder / "ron.txt", "w") as table:
        table.write("# input switch on-resistance in track, one boot_switch from its schematic, whose values both sides "
                    "take: vin_v ron_p_ohm ron_n_ohm\n")
        for vin, resistance in zip(inputs[order], ohms[order]):
            table.write(f"{vin:.6f} {resistance:.6f} {resistance:.6f}\n")
    # Ron = RON_0 exp(RON_1 x + ... + RON_4 x^4), which stays positive for a switch that nearly turns off
    coefficients = np.polynomial.polynomial.polyfit(inputs - INPUT_CENTRE, np.log(ohms), RON_ORDER)
    coefficients[0] = math.exp(coefficients[0])
    for power, value in enumerate(coefficients):
        parameters[f"RON_P_{power}"] = parameters[f"RON_N_{power}"] = float(value)
    parameters["SAMPLING_CAP"] = printed(log, "sampling_cap_f", place / "run.log")
    figures["ron_ohm"] = float(coefficients[0])
    figures["ron_span_ohm"] = float(np.ptp(ohms))
    figures["sampling_cap_pf"] = parameters["SAMPLING_CAP"] * 1e12

    # hold configuration: static transfer at the sampling instant, slope and reset
    place = folder / "hold"
    place.mkdir(parents=True, exist_ok=True)
    (place / "levels.inc").write_text(levels_deck(levels))
    simulate(BENCHES / "model" / "hold.sp", place, header, netlist)
    record = read_wrdata(place / "hold.txt")
    inputs, held = hold_transfer(record, levels)
    offset, inverse = inverse_gain(inputs, held)
    parameters["OFFSET"] = offset
    for power, value in enumerate(inverse):
        parameters[f"INVERSE_GAIN_{power}"] = float(value)
    parameters["SLEW_RATE"] = slew_rate(record, inputs, held)
    parameters["RESET_TAU"] = reset_time_constant(record, levels)
    figures["loop_gain_db"] = -20 * math.log10(abs(inverse[0]))
    figures["offset_mv"] = offset * 1e3
    figures["slew_v_per_us"] = parameters["SLEW_RATE"] * 1e-6
    figures["reset_tau_ns"] = parameters["RESET_TAU"] * 1e9

    # loop gain in hold
    place = folder / "loop"
    simulate(BENCHES / "loop.sp", place, header, netlist)
    values = figures_of(loop.main([str(place / "loop.txt")]), ("pm_deg", "crossover_mhz"), place)
    parameters["CROSSOVER"] = values["crossover_mhz"] * 1e6
    parameters["SECOND_POLE"] = second_pole(parameters["CROSSOVER"], values["pm_deg"])
    figures["crossover_mhz"] = values["crossover_mhz"]
    figures["second_pole_mhz"] = parameters["SECOND_POLE"] * 1e-6

    # noise and supply coupling
    place = folder / "noise"
    log = simulate(BENCHES / "noise.sp", place, header, netlist, temperature=NOISE_TEMPERATURE)
    values = figures_of(noise.main([str(place)]), ("noise_uvrms",), place)
    parameters["NOISE_RMS"] = values["noise_uvrms"] * 1e-6
    parameters["NOISE_SEED"] = 1
    parameters["SUPPLY_GAIN"] = printed(log, "supply_gain", place / "run.log")
    parameters["SUPPLY_NOMINAL"] = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(parameters["SUPPLY_NOMINAL"]):
        raise MeasurementError("SIGNOFF_VDD is not set, so the supply of the corner is unknown")
    figures["noise_uvrms"] = values["noise_uvrms"]
    figures["supply_gain_db"] = 20 * math.log10(max(abs(parameters["SUPPLY_GAIN"]), 1e-12))

    (folder / "params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters, figures


def transistor_sfdr(folder, header, netlist):
    # at the sign-off reltol of 1e-4 the simulator's own error lay 1.3 dB under the third harmonic at
    # ss_cold, so the record that the model is held to is taken ten times tighter
    place = folder / "sfdr"
    simulate(BENCHES / "sfdr.sp", place, header, netlist, options=TRANSISTOR_OPTIONS)
    return figures_of(spectrum.main(["sfdr", str(place / "sfdr.txt")]), ("sfdr_db",), place)["sfdr_db"]


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.fit")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    options = parser.parse_args(arguments)
    for name in ("folder", "header", "netlist"):
        if not getattr(options, name):
            raise MeasurementError(f"no {name} given and SIGNOFF_{name.upper().replace('FOLDER', 'DIR')} is not set")
    folder = Path(options.folder).resolve()
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()

    parameters, figures = fit(folder, header, netlist)
    figures["transistor_sfdr_db"] = transistor_sfdr(folder, header, netlist)

    # model at the transistor testbench's tone without noise, then the long record with it
    executable = model.build(parameters, folder / "model")
    for periods, tone, noisy, name in ((128, 61, False, "sfdr_128"), (4096, 1951, True, "sfdr")):
        samples = model.run(executable, periods, tone, noise=noisy, out=folder / f"model_{periods}.txt")
        levels = spectrum.amplitudes(samples)
        figures[f"{name}_db"], fundamental, _ = spectrum.sfdr(levels, tone)
        figures[f"{name.replace('sfdr', 'fundamental')}_dbfs"] = fundamental
    figures["sndr_db"] = model.sndr(levels, 1951, 4096)
    figures["enob"] = (figures["sndr_db"] - 1.76) / 6.02
    figures["sfdr_gap_db"] = abs(figures["sfdr_128_db"] - figures["transistor_sfdr_db"])
    return figure_lines(figures)


if __name__ == "__main__":
    sys.exit(run(main))

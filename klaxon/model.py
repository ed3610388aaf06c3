import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ["OPENBLAS_NUM_THREADS"] = "1"

import numpy as np

from klaxon import MeasurementError, figure_lines, run as run_command
from klaxon.spectrum import amplitudes, check_coherent, check_level, dbfs, sfdr

SOURCES = Path(__file__).parents[1] / "model"
MODULES = ("klaxon_hold_track.sv", "klaxon_hold_loop.sv", "klaxon_hold_noise.sv", "klaxon_hold.sv")
HARNESS = "harness.cpp"
EXECUTABLE = "klaxon_hold_model"
OPTIONS = "parameters.f"

NAMES = ("SAMPLING_CAP", *(f"RON_P_{k}" for k in range(5)), *(f"RON_N_{k}" for k in range(5)), "OFFSET",
         *(f"INVERSE_GAIN_{k}" for k in range(5)), "CROSSOVER", "SECOND_POLE", "SLEW_RATE", "RESET_TAU",
         "NOISE_RMS", "NOISE_SEED", "SUPPLY_GAIN", "SUPPLY_NOMINAL", "STEP")
DEFAULTS = {"STEP": 10e-12}
POSITIVE = ("SAMPLING_CAP", "CROSSOVER", "SECOND_POLE", "SLEW_RATE", "RESET_TAU", "SUPPLY_NOMINAL", "STEP")
# text a parameter file may carry beside its values
ABOUT = "about"

# every clock edge and the sample lie on this grid
EDGE_GRID = 0.5e-9
SKIP = 6
SWEEP_PERIODS = 4096
SWEEP_BIN = 1951
SWEEP_LEVELS = (-40, -30, -20, -12, -6, -3, -1, 0)
SWEEP_BINS = (31, 127, 255, 511, 1023, 1531, 1951, 2047)
SAMPLE_RATE = 5e6
FLOOR = 1e-30


def load_parameters(path):
    try:
        values = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read the parameters in {path}: {error}") from None
    if not isinstance(values, dict):
        raise MeasurementError(f"{path} does not hold an object of parameter values")
    values.pop(ABOUT, None)
    return values


def check_parameters(params):
    """Every parameter by its exact name with a usable value, STEP defaulted."""
    values = {**DEFAULTS, **params}
    unknown = sorted(set(values) - set(NAMES))
    missing = [name for name in NAMES if name not in values]
    if unknown:
        raise MeasurementError(f"unknown model parameters: {', '.join(unknown)}")
    if missing:
        raise MeasurementError(f"missing model parameters: {', '.join(missing)}")
    checked = {}
    for name in NAMES:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} = {value!r} is not a finite number")
        checked[name] = float(value)
    seed = values["NOISE_SEED"]
    if not isinstance(seed, int) or not 0 < seed < 2**32:
        raise MeasurementError(f"NOISE_SEED = {seed!r} must be a whole number from 1 to 2**32 - 1")
    checked["NOISE_SEED"] = seed
    for name in POSITIVE:
        if checked[name] <= 0:
            raise MeasurementError(f"{name} = {checked[name]!r} must be positive")
    edges = EDGE_GRID / checked["STEP"]
    if abs(edges - round(edges)) > 1e-6:
        raise MeasurementError(f"STEP = {checked['STEP']!r} does not divide {EDGE_GRID * 1e9} ns, so the clock edges "
                               f"would fall between ticks")
    if checked["NOISE_RMS"] < 0:
        raise MeasurementError(f"NOISE_RMS = {checked['NOISE_RMS']!r} must not be negative")
    for side in "PN":
        if checked[f"RON_{side}_0"] <= 0:
            raise MeasurementError(f"the {side} switch resistance RON_{side}_0 = {checked[f'RON_{side}_0']!r} must be positive")
    return checked


def build(params, folder):
    """Write the -G options into folder, build the model with its harness there and return the executable."""
    values = check_parameters(params)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    options = folder / OPTIONS
    options.write_text("".join(f"-G{name}={value!r}\n" for name, value in values.items()))
    (folder / "parameters.json").write_text(json.dumps(values, indent=1) + "\n")
    executable = folder / EXECUTABLE
    executable.unlink(missing_ok=True)
    command = ["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module", "klaxon_hold",
               "--Mdir", str(folder / "obj"), "-MAKEFLAGS", "OPT_FAST=-O2", "-o", str(executable),
               "-f", str(options), *(str(SOURCES / name) for name in MODULES), str(SOURCES / HARNESS)]
    log = folder / "build.log"
    with open(log, "w") as file:
        try:
            result = subprocess.run(command, cwd=folder, stdout=file, stderr=subprocess.STDOUT, env=_environment())
        except OSError as error:
            raise MeasurementError(f"verilator can't be started: {error}") from None
    if result.returncode != 0 or not executable.exists():
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise MeasurementError(f"the model build failed (exit {result.returncode}), see {log}:\n{tail}")
    return executable


def _environment():
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    environment.pop("MAKEFLAGS", None)
    return environment


def read_record(path):
    """The header's fields and the samples of a harness record, which must hold exactly its periods."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"can't read the record {path}: {error}") from None
    if not lines or not lines[0].startswith("#"):
        raise MeasurementError(f"{path} has no header line")
    words = lines[0][1:].split()
    header = dict(zip(words[0::2], words[1::2]))
    try:
        periods, tone = int(header["periods"]), int(header["bin"])
        level, noise = float(header["level_dbfs"]), {"on": True, "off": False}[header["noise"]]
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: the header {lines[0]!r} does not name periods, bin, level and noise") from None
    try:
        samples = np.array([float(line) for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(samples) != periods:
        raise MeasurementError(f"{path} holds {len(samples)} samples, not the {periods} of its header: it is "
                               f"{'truncated' if len(samples) < periods else 'too long'}")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError(f"{path} holds a sample that is not finite")
    return {"periods": periods, "bin": tone, "level": level, "noise": noise}, samples


def run(executable, periods, tone_bin, level_dbfs=0.0, noise=False, out=None, ripple=0.0, ripple_bin=0,
        vdd=None, skip=SKIP):
    """Run the harness for a coherent tone and return the differential output at each period's sample."""
    executable = Path(executable)
    check_coherent(tone_bin, periods)
    out = Path(out) if out else executable.parent / "record.txt"
    command = [str(executable), "--periods", str(periods), "--bin", str(tone_bin), "--level", repr(float(level_dbfs)),
               "--skip", str(skip), "--out", str(out)]
    if noise:
        command.append("--noise")
    if ripple:
        check_coherent(ripple_bin, periods)
        command += ["--ripple", repr(float(ripple)), "--ripple-bin", str(ripple_bin)]
    if vdd is not None:
        command += ["--vdd", repr(float(vdd))]
    out.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=_environment())
    except OSError as error:
        raise MeasurementError(f"the model {executable} can't be started: {error}") from None
    if result.returncode != 0:
        raise MeasurementError(f"the model run failed (exit {result.returncode}): {result.stderr.strip()}")
    header, samples = read_record(out)
    if (header["periods"], header["bin"], header["noise"]) != (periods, tone_bin, bool(noise)):
        raise MeasurementError(f"{out} holds {header}, not the run that was asked for")
    return samples


def sndr(levels, tone, count):
    """SNDR in dB against every bin but DC and the tone, from the amplitudes of count samples."""
    power = levels ** 2 / 2
    if count % 2 == 0:
        power[-1] = levels[-1] ** 2
    others = power.sum() - power[0] - power[tone]
    return 10 * math.log10(power[tone] / max(others, FLOOR))


def measure(samples, periods, tone_bin, level_dbfs=0.0):
    """SFDR, SNDR and ENOB of a coherent record of exactly periods samples."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) != periods:
        raise MeasurementError(f"the record holds {len(samples)} samples, not {periods}: it is "
                               f"{'truncated' if len(samples) < periods else 'too long'}")
    check_coherent(tone_bin, periods)
    levels = amplitudes(samples)
    ratio, fundamental, spur = sfdr(levels, tone_bin)
    check_level(fundamental, level_dbfs)
    ratio_sndr = sndr(levels, tone_bin, periods)
    return {"sfdr_db": ratio, "fundamental_dbfs": fundamental, "spur_bin": spur,
            "sndr_db": ratio_sndr, "enob": (ratio_sndr - 1.76) / 6.02}


def sweep(executable, kind, periods=SWEEP_PERIODS):
    """SFDR against input level or frequency, noise off and on, two runs at a time."""
    if kind == "amplitude":
        points = [(SWEEP_BIN, level) for level in SWEEP_LEVELS]
        lines = [f"{'level (dBFS)':>12} {'SFDR (dB)':>10} {'SFDR noise (dB)':>16} {'SNDR noise (dB)':>16} {'ENOB':>6}"]
    elif kind == "frequency":
        points = [(tone, 0.0) for tone in SWEEP_BINS]
        lines = [f"{'f (MHz)':>12} {'SFDR (dB)':>10} {'SFDR noise (dB)':>16} {'SNDR noise (dB)':>16} {'ENOB':>6}"]
    else:
        raise MeasurementError(f"unknown sweep {kind!r}")
    folder = Path(executable).parent / f"sweep_{kind}"
    folder.mkdir(exist_ok=True)

    def one(job):
        (tone, level), noise = job
        out = folder / f"bin{tone}_{level:+g}dBFS_{'noise' if noise else 'clean'}.txt"
        return measure(run(executable, periods, tone, level, noise, out), periods, tone, level)

    jobs = [(point, noise) for point in points for noise in (False, True)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, jobs))
    for index, (tone, level) in enumerate(points):
        clean, noisy = results[2 * index], results[2 * index + 1]
        label = f"{level:12.0f}" if kind == "amplitude" else f"{tone / periods * SAMPLE_RATE / 1e6:12.4f}"
        lines.append(f"{label} {clean['sfdr_db']:10.2f} {noisy['sfdr_db']:16.2f} {noisy['sndr_db']:16.2f} "
                     f"{noisy['enob']:6.2f}")
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build")
    command.add_argument("parameters")
    command.add_argument("--dir", required=True)
    command = commands.add_parser("run")
    command.add_argument("--dir", required=True)
    command.add_argument("--periods", type=int, required=True)
    command.add_argument("--bin", type=int, required=True)
    command.add_argument("--level", type=float, default=0.0, help="tone in dBFS")
    command.add_argument("--noise", action="store_true")
    command.add_argument("--sndr", action="store_true", help="print SNDR and ENOB too")
    command.add_argument("--ripple", type=float, default=0.0, help="supply ripple in volts peak")
    command.add_argument("--ripple-bin", type=int, default=0)
    command = commands.add_parser("sweep")
    command.add_argument("--dir", required=True)
    command.add_argument("--kind", choices=("amplitude", "frequency"), required=True)
    options = parser.parse_args(arguments)

    if options.command == "build":
        return [f"built {build(load_parameters(options.parameters), options.dir)}"]
    executable = Path(options.dir) / EXECUTABLE
    if not executable.exists():
        raise MeasurementError(f"{executable} is missing: build the model first")
    if options.command == "sweep":
        return sweep(executable, options.kind)
    samples = run(executable, options.periods, options.bin, options.level, options.noise,
                  ripple=options.ripple, ripple_bin=options.ripple_bin)
    figures = measure(samples, options.periods, options.bin, options.level)
    if options.ripple:
        figures["ripple_dbfs"] = dbfs(amplitudes(samples)[options.ripple_bin])
    if not options.sndr:
        del figures["sndr_db"], figures["enob"]
    return figure_lines(figures)


if __name__ == "__main__":
    sys.exit(run_command(main))

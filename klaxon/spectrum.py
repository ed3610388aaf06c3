import argparse
import math
import sys

import numpy as np

from klaxon import FULL_SCALE_PEAK, MeasurementError, figure_lines, run, signoff_file
from klaxon.records import read_wrdata

OUTPUTS = ("v(voutp)", "v(voutn)")
CLOCK = "v(p2)"
REFERENCE = "v(vcm)"
SUPPLY = "v(vdd)"
DELAY = 95e-9

# p2 is high from 100 to 197 ns of every 200 ns period, and the converter samples at 195 ns
PERIOD = 200e-9
HOLD = (100e-9, 197e-9)
EDGE = 1e-9
# an edge of the recorded p2 may lie this far from its place, for the 50 ohm drivers and gate loads
EDGE_TOLERANCE = 2e-9

LEVEL_TOLERANCE_DB = 0.5
HARMONICS = 9
RIPPLE_PEAK = 0.025
RIPPLE_TOLERANCE_DB = 1.0

# keeps the logarithm finite for an exactly empty bin of a synthetic record
FLOOR = 1e-15


def hold_window(edges, others, period=PERIOD, hold=HOLD):
    """Raise unless every rise and fall of p2 lies where the phases put them."""
    start, stop = (middle + EDGE / 2 for middle in hold)
    for name, instants, place in (("rises", edges, start), ("falls", others, stop)):
        phase = np.mod(np.asarray(instants) - place + period / 2, period) - period / 2
        wrong = np.flatnonzero(np.abs(phase) > EDGE_TOLERANCE)
        if wrong.size:
            instant = instants[wrong[0]]
            raise MeasurementError(f"p2 {name} at {instant * 1e9:.1f} ns, {phase[wrong[0]] * 1e9:+.1f} ns from its place at "
                                   f"{place % period * 1e9:.1f} ns of the period, so the clock in the record is inverted or shifted")


def sample(record, periods, clock=CLOCK, rising=True, delay=DELAY, outputs=OUTPUTS, period=PERIOD, hold=HOLD):
    """The instants, a fixed delay after each edge of the clock, and the differential output there."""
    edges = record.edges(clock, rising)
    others = record.edges(clock, not rising)
    if rising:
        hold_window(edges, others, period, hold)
    else:
        hold_window(others, edges, period, hold)
    instants = edges + delay
    for edge, instant in zip(edges, instants):
        if instant > record.end:
            raise MeasurementError(f"{record.source} is truncated: it ends {(record.end - edge) * 1e9:.1f} ns after the edge at "
                                   f"{edge * 1e9:.1f} ns, before its sample at {delay * 1e9:.1f} ns")
        if np.any((others > edge) & (others < instant)):
            raise MeasurementError(f"the clock {clock} switches back within {delay * 1e9:.1f} ns of its edge at "
                                   f"{edge * 1e9:.1f} ns, so the sample would miss the hold")
    if len(edges) != periods:
        raise MeasurementError(f"{record.source} holds {len(edges)} periods, not {periods}: it is "
                               f"{'truncated' if len(edges) < periods else 'longer than the coherent record'}")
    phase = np.mod(instants, period)
    outside = np.flatnonzero((phase <= hold[0] + EDGE) | (phase >= hold[1]))
    if outside.size:
        raise MeasurementError(f"the sample at {instants[outside[0]] * 1e9:.1f} ns lies {phase[outside[0]] * 1e9:.1f} ns into its "
                               f"period, outside p2 ({hold[0] * 1e9:.0f} to {hold[1] * 1e9:.0f} ns)")
    values = record.at(outputs[0], instants) - record.at(outputs[1], instants)
    if np.ptp(values) == 0:
        raise MeasurementError(f"the sampled output in {record.source} never moves")
    return instants, values


def amplitudes(samples):
    """Peak amplitude in volts of each bin from DC to Nyquist of a coherent record, with no window."""
    count = len(samples)
    magnitude = np.abs(np.fft.rfft(samples)) / count
    magnitude[1:] *= 2
    if count % 2 == 0:
        magnitude[-1] /= 2
    return magnitude


def dbfs(amplitude):
    return 20 * math.log10(max(amplitude, FLOOR) / FULL_SCALE_PEAK)


def fold(harmonic, count):
    harmonic %= count
    return count - harmonic if harmonic > count / 2 else harmonic


def check_bin(tone, count, name="tone"):
    if not 0 < tone < count / 2:
        raise MeasurementError(f"the {name} bin {tone} lies outside 1 to {count // 2 - 1} for {count} periods")


def check_coherent(tone, count):
    check_bin(tone, count)
    if math.gcd(tone, count) != 1:
        raise MeasurementError(f"bin {tone} of {count} is not coherent: they share a factor")


def check_level(fundamental, expected):
    if abs(fundamental - expected) > LEVEL_TOLERANCE_DB:
        raise MeasurementError(f"the fundamental lies at {fundamental:.2f} dBFS, not within {LEVEL_TOLERANCE_DB} dB of "
                               f"{expected:.2f} dBFS, so the record does not hold the tone that was applied")


def sfdr(levels, tone):
    """SFDR in dBc against the largest other bin, the tone in dBFS and the bin of that spur."""
    check_bin(tone, 2 * (len(levels) - 1))
    others = np.array(levels, dtype=float)
    others[[0, tone]] = -1
    spur = int(np.argmax(others))
    return dbfs(levels[tone]) - dbfs(levels[spur]), dbfs(levels[tone]), spur


def harmonic_bins(count, tone, highest=HARMONICS):
    return {harmonic: fold(harmonic * tone, count) for harmonic in range(2, highest + 1)}


def common_mode_mv(record, instants, outputs, reference):
    """Worst distance in mV of the output common mode from the reference over the sample instants."""
    middle = (record.at(outputs[0], instants) + record.at(outputs[1], instants)) / 2
    return float(np.max(np.abs(middle - record.at(reference, instants)))) * 1e3


def measure_sfdr(record, periods, tone, expected_dbfs=0.0, reference=REFERENCE, **timing):
    check_coherent(tone, periods)
    instants, values = sample(record, periods, **timing)
    levels = amplitudes(values)
    ratio, fundamental, spur = sfdr(levels, tone)
    check_level(fundamental, expected_dbfs)
    order = np.argsort(levels[1:])[::-1] + 1
    table = [f"bin {k:3d}  {dbfs(levels[k]):8.2f} dBFS" + ("  tone" if k == tone else "") for k in order[:6]]
    figures = {"sfdr_db": ratio, "fundamental_dbfs": fundamental, "spur_bin": spur}
    if reference:
        figures["outcm_mv"] = common_mode_mv(record, instants, timing.get("outputs", OUTPUTS), reference)
    return figures, table


def ripple_of(record, instants, ripple, supply=SUPPLY, peak=RIPPLE_PEAK):
    """Check that the recorded supply carries the ripple at its bin, and return its amplitude."""
    if not record.has(supply):
        raise MeasurementError(f"{record.source} has no column {supply}, so the ripple can't be found")
    levels = amplitudes(record.at(supply, instants))
    found = int(np.argmax(levels[1:])) + 1
    if found != ripple:
        raise MeasurementError(f"the ripple on {supply} lies at bin {found}, not at bin {ripple}")
    level = 20 * math.log10(max(levels[ripple], FLOOR) / peak)
    if abs(level) > RIPPLE_TOLERANCE_DB:
        raise MeasurementError(f"the ripple on {supply} at bin {ripple} is {levels[ripple] * 1e3:.2f} mV peak, "
                               f"not {peak * 1e3:.0f} mV")
    return float(levels[ripple])


def measure_spur(record, periods, tone, ripple, supply=SUPPLY, **timing):
    """The largest bin apart from DC, the tone and its harmonics, while the supply carries its ripple."""
    check_coherent(tone, periods)
    check_bin(ripple, periods, "ripple")
    harmonics = harmonic_bins(periods, tone)
    for harmonic, place in harmonics.items():
        if place == ripple:
            raise MeasurementError(f"harmonic {harmonic} of bin {tone} folds onto the ripple's bin {ripple}, "
                                   f"so a spur there can't be told from distortion")
    instants, values = sample(record, periods, **timing)
    amplitude = ripple_of(record, instants, ripple, supply)
    levels = amplitudes(values)
    others = np.array(levels, dtype=float)
    others[[0, tone, *harmonics.values()]] = -1
    spur = int(np.argmax(others))
    table = [f"tone        bin {tone:3d}  {dbfs(levels[tone]):8.2f} dBFS",
             f"ripple      bin {ripple:3d}  {amplitude * 1e3:8.2f} mV on {supply}"]
    order = np.argsort(others[1:])[::-1] + 1
    table += [f"spur        bin {k:3d}  {dbfs(levels[k]):8.2f} dBFS" for k in order[:4]]
    return {"spur_dbfs": dbfs(levels[spur]), "spur_bin": spur}, table


def numerical_floor(normal, tight, periods, tone, **timing):
    """The SFDR of a record and of its run with tighter tolerances, and the largest bin of their difference.

    The difference apart from DC and the tone is the simulator's own error at the spurs' bins, so a spur
    of the record well above it is the circuit's.
    """
    check_coherent(tone, periods)
    _, first = sample(normal, periods, **timing)
    _, second = sample(tight, periods, **timing)
    error = amplitudes(first - second)
    error[[0, tone]] = 0
    worst = int(np.argmax(error))
    figures = {}
    for name, values in (("normal", first), ("tight", second)):
        ratio, fundamental, spur = sfdr(amplitudes(values), tone)
        figures[f"{name}_sfdr_db"] = ratio
        figures[f"{name}_spur_dbfs"] = fundamental - ratio
    figures["error_dbfs"] = dbfs(error[worst])
    figures["error_bin"] = worst
    figures["margin_db"] = figures["normal_spur_dbfs"] - figures["error_dbfs"]
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.spectrum")
    kinds = parser.add_subparsers(dest="kind", required=True)
    for kind, periods, tone in (("sfdr", 128, 61), ("spur", 50, 17), ("floor", 128, 61)):
        command = kinds.add_parser(kind)
        command.add_argument("file", nargs="?" if kind != "floor" else None)
        if kind == "floor":
            command.add_argument("tight", help="the same run with tighter tolerances")
        command.add_argument("--periods", type=int, default=periods)
        command.add_argument("--bin", type=int, default=tone)
        command.add_argument("--delay", type=float, default=DELAY, help="seconds from the clock edge to the sample")
        command.add_argument("--clock", default=CLOCK)
        command.add_argument("--outputs", nargs=2, default=OUTPUTS, metavar=("PLUS", "MINUS"))
        if kind == "sfdr":
            command.add_argument("--level", type=float, default=0.0, help="expected fundamental in dBFS")
            command.add_argument("--reference", default=REFERENCE,
                                 help="column that the output common mode is held against, or none")
        elif kind == "spur":
            command.add_argument("--ripple-bin", type=int, default=11)
            command.add_argument("--supply", default=SUPPLY)
    options = parser.parse_args(arguments)

    timing = {"clock": options.clock, "delay": options.delay, "outputs": tuple(options.outputs)}
    if options.kind == "floor":
        figures = numerical_floor(read_wrdata(options.file), read_wrdata(options.tight), options.periods, options.bin, **timing)
        return figure_lines(figures)
    record = read_wrdata(signoff_file(options.file, f"{options.kind}.txt"))
    if options.kind == "sfdr":
        reference = None if options.reference.lower() == "none" else options.reference
        figures, table = measure_sfdr(record, options.periods, options.bin, options.level, reference, **timing)
    else:
        figures, table = measure_spur(record, options.periods, options.bin, options.ripple_bin, options.supply, **timing)
    return table + figure_lines(figures)


if __name__ == "__main__":
    sys.exit(run(main))

import argparse
import sys

import numpy as np

from klaxon import MeasurementError, figure_lines, run, signoff_file
from klaxon.records import read_wrdata
from klaxon.spectrum import CLOCK, DELAY, EDGE, EDGE_TOLERANCE, HOLD, OUTPUTS, PERIOD, sample

STAGE = ("v(xdut.xota.x1p)", "v(xdut.xota.x1n)")
RESET = "v(p1e)"
# p1e is high from 0 to 95 ns of every 200 ns period
TRACK = (0.0, 95e-9)
# the held samples that a share is fitted against must span at least this much
SPAN = 0.1


def reset_falls(record, clock=RESET, period=PERIOD, track=TRACK):
    """Instants at which p1e falls, after checking that both its edges lie where the phases put them."""
    rises = record.edges(clock, True)
    falls = record.edges(clock, False)
    for name, instants, place in (("rises", rises, track[0] + EDGE / 2), ("falls", falls, track[1] + EDGE / 2)):
        phase = np.mod(instants - place + period / 2, period) - period / 2
        wrong = np.flatnonzero(np.abs(phase) > EDGE_TOLERANCE)
        if wrong.size:
            raise MeasurementError(f"p1e {name} at {instants[wrong[0]] * 1e9:.1f} ns, {phase[wrong[0]] * 1e9:+.1f} ns from its "
                                   f"place at {place % period * 1e9:.1f} ns of the period, so the clock in the record is "
                                   f"inverted or shifted")
    return falls


def measure_reset(record, periods, stage=STAGE, reset=RESET, **timing):
    """Share of the previous held sample that the first-stage difference keeps when p1e falls.

    The difference x1p - x1n at each fall of p1e is fitted by a straight line against the held differential
    output of the period before. Its slope is the memory. The intercept is the first stage's offset, and what
    the line leaves follows the input being tracked, which is no memory.
    """
    instants, held = sample(record, periods, **timing)
    falls = reset_falls(record, reset)
    gap = PERIOD - (HOLD[0] + EDGE / 2 + timing.get("delay", DELAY)) + TRACK[1] + EDGE / 2
    previous, residue = [], []
    for fall in falls:
        before = np.flatnonzero(instants < fall)
        if not before.size:
            continue
        distance = fall - instants[before[-1]]
        if abs(distance - gap) > EDGE_TOLERANCE:
            raise MeasurementError(f"the sample before the fall of p1e at {fall * 1e9:.1f} ns lies {distance * 1e9:.1f} ns "
                                   f"earlier, not {gap * 1e9:.1f} ns, so it is not the previous hold's")
        previous.append(held[before[-1]])
        residue.append(record.at(stage[0], [fall])[0] - record.at(stage[1], [fall])[0])
    if len(previous) < periods - 1:
        raise MeasurementError(f"{record.source} holds {len(previous)} falls of p1e after a held sample, not {periods - 1}")
    previous, residue = np.array(previous), np.array(residue)
    if np.ptp(previous) < SPAN:
        raise MeasurementError(f"the held samples span {np.ptp(previous) * 1e3:.1f} mV, under {SPAN * 1e3:.0f} mV, so no "
                               f"share can be fitted against them")
    slope, offset = np.polyfit(previous, residue, 1)
    left = np.abs(residue - offset - slope * previous)
    table = [f"held samples   {len(previous):4d} from {previous.min():+.4f} to {previous.max():+.4f} V",
             f"slope          {100 * slope:+8.3f} % of the previous sample",
             f"off the line   {np.max(left) * 1e3:8.3f} mV at most"]
    figures = {"reset_share_pct": 100 * abs(slope), "reset_offset_mv": offset * 1e3,
               "reset_residue_mv": float(np.max(np.abs(residue - offset))) * 1e3}
    return figures, table


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.reset")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--periods", type=int, default=128)
    parser.add_argument("--stage", nargs=2, default=STAGE, metavar=("PLUS", "MINUS"))
    parser.add_argument("--clock", default=CLOCK)
    parser.add_argument("--reset", default=RESET)
    parser.add_argument("--outputs", nargs=2, default=OUTPUTS, metavar=("PLUS", "MINUS"))
    options = parser.parse_args(arguments)

    record = read_wrdata(signoff_file(options.file, "sfdr.txt"))
    figures, table = measure_reset(record, options.periods, tuple(options.stage), options.reset, clock=options.clock,
                                   outputs=tuple(options.outputs))
    return table + figure_lines(figures)


if __name__ == "__main__":
    sys.exit(run(main))

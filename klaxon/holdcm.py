import argparse
import sys

import numpy as np

from klaxon import FULL_SCALE_PEAK, MeasurementError, figure_lines, run, signoff_file
from klaxon.records import read_wrdata

OUTPUTS = ("v(voutp)", "v(voutn)")
INPUTS = ("v(vinp)", "v(vinn)")
REFERENCE = "v(vcm)"
CMFB = "v(xdut.cmfb)"
HOLD = "v(p2)"
SAMPLE = "v(p1e)"
LONGEST_NORMAL_HOLD = 200e-9
SHORTEST_LONG_HOLD = 1e-6
NORMAL_HOLDS = 3
# the converter's own sampling instant in a 5 MS/s hold
SAMPLE_DELAY = 95e-9
FINAL_WINDOW = 10e-9
DRIFT_WINDOW = 300e-9
# a full-scale sample held within 2% tells a held output from a stuck or shorted one
FULL_SCALE_SHARE = 0.95
MATCH = 0.02


def common_mode(record, times):
    return (record.at(OUTPUTS[0], times) + record.at(OUTPUTS[1], times)) / 2 - record.at(REFERENCE, times)


def long_hold(record):
    """Start of the hold that lasts to the end of the record, and the fall of p1e that sampled it."""
    rises, falls = record.edges(HOLD, True), record.edges(HOLD, False)
    if not len(rises):
        raise MeasurementError(f"{HOLD} never rises in {record.source}")
    start = rises[-1]
    if np.any(falls > start):
        raise MeasurementError(f"{record.source} ends after the last hold, which starts at {start * 1e9:.1f} ns")
    if record.end - start < SHORTEST_LONG_HOLD:
        raise MeasurementError(f"the last hold of {record.source} lasts {(record.end - start) * 1e9:.0f} ns, "
                               f"under {SHORTEST_LONG_HOLD * 1e9:.0f} ns")
    normal = [rise for rise in rises[:-1] if np.any((falls > rise) & (falls - rise < LONGEST_NORMAL_HOLD))]
    if len(normal) < NORMAL_HOLDS:
        raise MeasurementError(f"{record.source} has {len(normal)} normal holds before the long one, "
                               f"not {NORMAL_HOLDS}")
    openings = record.edges(SAMPLE, False)
    before = openings[(openings < start) & (openings > normal[-1])]
    if not len(before):
        raise MeasurementError(f"no fall of {SAMPLE} precedes the hold at {start * 1e9:.1f} ns in {record.source}")
    after = record.time > start
    if np.any(record.column(SAMPLE)[after] > np.max(record.column(SAMPLE)) / 2):
        raise MeasurementError(f"{SAMPLE} rises again inside the hold at {start * 1e9:.1f} ns in {record.source}")
    return start, before[-1]


def measure(record):
    start, opening = long_hold(record)
    end = record.end
    sample = float(record.at(INPUTS[0], [opening])[0] - record.at(INPUTS[1], [opening])[0])
    held = (record.average(OUTPUTS[0], end - FINAL_WINDOW, end) - record.average(OUTPUTS[1], end - FINAL_WINDOW, end))
    if abs(sample) < FULL_SCALE_SHARE * FULL_SCALE_PEAK:
        raise MeasurementError(f"the sample is {sample:+.4f} V, not full scale ({FULL_SCALE_PEAK} V)")
    if abs(held - sample) > MATCH * abs(sample):
        raise MeasurementError(f"the output holds {held:+.4f} V at the end, not its sample {sample:+.4f} V "
                               f"within {MATCH:.0%}")

    level = (record.average(OUTPUTS[0], end - FINAL_WINDOW, end) + record.average(OUTPUTS[1], end - FINAL_WINDOW, end)) / 2
    level -= record.average(REFERENCE, end - FINAL_WINDOW, end)
    inside = record.time[record.time > end - DRIFT_WINDOW]
    times = np.concatenate(([end - DRIFT_WINDOW], inside))
    slope = np.polyfit(times - end, common_mode(record, times), 1)[0]
    figures = {"cm_mv": abs(level) * 1e3, "cm_signed_mv": level * 1e3, "drift_mv_us": slope * 1e3 * 1e-6,
               "cm_sample_mv": float(common_mode(record, [start + SAMPLE_DELAY])[0]) * 1e3,
               "hold_us": (end - start) * 1e6}
    if record.has(CMFB):
        figures["cmfb_step_mv"] = float(record.at(CMFB, [end])[0] - record.at(CMFB, [opening])[0]) * 1e3
    return figures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.holdcm")
    parser.add_argument("file", nargs="?")
    options = parser.parse_args(arguments)
    return figure_lines(measure(read_wrdata(signoff_file(options.file, "hold_cm.txt"))))


if __name__ == "__main__":
    sys.exit(run(main))

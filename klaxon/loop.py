import argparse
import math
import sys
from pathlib import Path

import numpy as np

from klaxon import MeasurementError, figure_lines, run, signoff_file
from klaxon.opcheck import check_log
from klaxon.records import text_lines

LOOPS = {"loop_dm": ("pm_deg", "crossover_mhz"), "loop_cm": ("cm_pm_deg", "cm_crossover_mhz")}
FIRST_FREQUENCY = 1e3


def read_loop(path, names=tuple(LOOPS)):
    """The complex loop gains that wrdata writes with wr_singlescale and wr_vecnames: frequency, then real and imaginary parts."""
    path = Path(path)
    lines = text_lines(path)
    header = lines[0].split()
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise MeasurementError(f"{path} has the columns {' '.join(header) or 'none'}, not {' '.join(expected)} "
                               f"(each loop gain complex, on one frequency grid)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise MeasurementError(f"line {number} of {path} has {len(words)} values for {len(expected)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"line {number} of {path} is garbled: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} frequencies, too few for a loop gain")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasurementError(f"line {row + 2} of {path} holds a value that is not a number")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"the frequencies in {path} are not positive and rising")
    gains = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequency, gains


def margin(frequency, gain, name="loop"):
    """Phase margin in degrees and crossover in Hz of a negative loop T with a single unity crossing."""
    if frequency[0] > FIRST_FREQUENCY:
        raise MeasurementError(f"{name} starts at {frequency[0]:.4g} Hz, above {FIRST_FREQUENCY:.0f} Hz")
    if gain[0].real <= 1:
        raise MeasurementError(f"{name} is {gain[0]:.4g} at {frequency[0]:.4g} Hz, so it is not a negative loop with gain above one")
    above = np.abs(gain) >= 1
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size == 0:
        raise MeasurementError(f"{name} never falls below unity up to {frequency[-1]:.4g} Hz")
    if crossings.size > 1:
        places = ", ".join(f"{frequency[index + 1] / 1e6:.4g}" for index in crossings)
        raise MeasurementError(f"{name} crosses unity {crossings.size} times (near {places} MHz), not once, "
                               f"so it does not stay below unity above its crossover")
    index = int(crossings[0])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    low, high = np.log10(frequency[index:index + 2])
    level = np.log10(np.abs(gain[index:index + 2]))
    share = level[0] / (level[0] - level[1])
    crossover = 10 ** (low + share * (high - low))
    return 180 + phase[index] + share * (phase[index + 1] - phase[index]), crossover


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.loop")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--log", help="the simulator's log (default run.log beside the record)")
    options = parser.parse_args(arguments)

    path = signoff_file(options.file, "loop.txt")
    log = Path(options.log) if options.log else path.parent / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log} is missing, so the operating point can't be checked")
    check_log(log.read_text(errors="replace"), str(log))
    frequency, gains = read_loop(path)
    figures, table = {}, []
    for name, (phase_figure, crossover_figure) in LOOPS.items():
        phase_margin, crossover = margin(frequency, gains[name], name)
        table.append(f"{name}  {20 * math.log10(abs(gains[name][0])):6.1f} dB at {frequency[0]:.4g} Hz, "
                     f"unity at {crossover / 1e6:.4g} MHz")
        figures[phase_figure] = phase_margin
        figures[crossover_figure] = crossover / 1e6
    return table + figure_lines(figures)


if __name__ == "__main__":
    sys.exit(run(main))

import argparse
import math
import sys

from klaxon import MeasurementError, figure_lines, run, signoff_file
from klaxon.opcheck import check_log

READINGS = ("p_high", "n_low", "p_low", "n_high")
# a bootstrapped switch keeps its resistance within tens of percent over full scale; a switch wired to the
# other output carries the whole output difference at one end and reads near zero there
SPREAD = 2.0


def read_readings(path):
    """The voltage held across the switches and the current through each, as the flip testbench writes them."""
    text = path.read_text(errors="replace") if path.is_file() else ""
    if not text.strip():
        raise MeasurementError(f"{path} is missing or empty")
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise MeasurementError(f"line {number} of {path} is not a name and a value: {line.strip()[:80]}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise MeasurementError(f"line {number} of {path} holds {words[1]!r}, not a number") from None
    missing = [name for name in ("delta_v",) + READINGS if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {' '.join(missing)}")
    return values


def resistances(values):
    """On-resistance of each reading in ohms; the current must flow from the bottom plate to the output."""
    delta = values["delta_v"]
    if not math.isfinite(delta) or delta <= 0:
        raise MeasurementError(f"the voltage across the switches is {delta} V, not a small positive step")
    found = {}
    for name in READINGS:
        current = -values[name]
        if not math.isfinite(current) or current <= 0:
            raise MeasurementError(f"the switch current at {name} is {values[name]} A, so the switch does not conduct "
                                   f"from its bottom plate to its own output (miswired, or off)")
        found[name] = delta / current
    spread = max(found.values()) / min(found.values())
    if spread > SPREAD:
        low, high = min(found, key=found.get), max(found, key=found.get)
        raise MeasurementError(f"the switch reads {found[low]:.3g} ohm at {low} and {found[high]:.3g} ohm at {high}, "
                               f"{spread:.1f} times apart, so a flip switch is miswired or the run is broken")
    return found


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.flip")
    parser.add_argument("file", nargs="?")
    options = parser.parse_args(arguments)
    path = signoff_file(options.file, "flip.txt")
    found = resistances(read_readings(path))
    log = path.parent / "run.log"
    check_log(log.read_text(errors="replace") if log.is_file() else "", str(log))
    lines = [f"flip switch {name.replace('_', ' at the ')} output  {value:7.2f} ohm" for name, value in found.items()]
    figures = {f"r_{name}_ohm": value for name, value in found.items()}
    figures["r_flip_ohm"] = max(found.values())
    return lines + figure_lines(figures)


if __name__ == "__main__":
    sys.exit(run(main))

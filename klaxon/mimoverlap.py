import argparse
import re
import sys
from pathlib import Path

from klaxon import MeasurementError, run
from klaxon.join import CAPACITORS, logical_lines, number, split_device

# Magic's metal4-over-metal3 capacitance inside a cap_mim_m3_1 unit, which capm shields in silicon: an area
# term and a fringe that together give 77 fF on a 30 um unit
AREA_AF_PER_UM2 = 84.03
EDGE_AF_PER_UM = 11.7


def overlap(width, length):
    return (AREA_AF_PER_UM2 * width * length + EDGE_AF_PER_UM * 2 * (width + length)) * 1e-18


def without_overlap(text):
    """The netlist with each MIM's overlap taken off the wiring capacitance between its two plates."""
    lines = logical_lines(text)
    between = {}
    for line in lines:
        device = split_device(line, multiplied=True)
        if device is None or device[2] not in CAPACITORS:
            continue
        name, terminals, _, named = device
        count = int(named.get("m", "1"))
        plates = frozenset(terminals)
        between[plates] = between.get(plates, 0.0) + count * overlap(number(named["w"], name), number(named["l"], name))
    out, removed = [], 0.0
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0] in "cC" and frozenset(words[1:3]) in between:
            value = number(words[3], words[0])
            taken = min(value, between.pop(frozenset(words[1:3])))
            removed += taken
            line = f"{words[0]} {words[1]} {words[2]} {value - taken:.6g}"
        out.append(line)
    return "\n".join(out) + "\n", removed


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.mimoverlap")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    source = Path(options.netlist)
    if not source.is_file():
        raise MeasurementError(f"the netlist {source} is missing")
    text, removed = without_overlap(source.read_text())
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    return [f"{source.stem}: {removed * 1e15:.1f} fF of MIM plate overlap taken out"]


if __name__ == "__main__":
    sys.exit(run(main))

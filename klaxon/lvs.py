"""The schematic that LVS matches: an xschem netlist without its estimated wire loads, with
one named copy of a parametrised cell for each value its instances give."""

import argparse
import re
import sys
from pathlib import Path

from klaxon import MeasurementError, run

WIRE_LOAD = re.compile(r"^cwire_", re.I)


def value_name(value):
    return value.replace(".", "p")


def split_cells(lines):
    """Top lines and subcircuit blocks, each block as its list of lines, keyed by name."""
    top, blocks, current = [], {}, None
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            current = line.split()[1].lower()
            if current in blocks:
                raise MeasurementError(f"the subcircuit {current} is defined twice")
            blocks[current] = [line]
        elif current:
            blocks[current].append(line)
            if word == ".ends":
                current = None
        else:
            top.append(line)
    if current:
        raise MeasurementError(f"the subcircuit {current} is never closed")
    return top, blocks


def resolve(text, cell, parameter):
    """The netlist with every instance of CELL given its own subcircuit CELL_VALUE, in which PARAMETER is that value."""
    lines = [line for line in text.splitlines() if not WIRE_LOAD.match(line)]
    top, blocks = split_cells(lines)
    if cell not in blocks:
        raise MeasurementError(f"the netlist defines no subcircuit {cell}")
    call = re.compile(rf"\s{re.escape(cell)}\s+{re.escape(parameter)}\s*=\s*(\S+)\s*$", re.I)
    values, out = [], []
    for name, block in blocks.items():
        if name == cell:
            continue
        for line in block:
            words = line.split()
            if len(words) > 1 and words[0][0] in "xX" and cell in (word.lower() for word in words[1:]):
                found = call.search(line)
                if not found:
                    raise MeasurementError(f"{words[0]} in {name} calls {cell} without {parameter}")
                value = found.group(1)
                values.append(value)
                line = call.sub(f" {cell}_{value_name(value)}", line)
            out.append(line)
    if not values:
        raise MeasurementError(f"no instance calls {cell}, so there is nothing to resolve")
    generic = blocks[cell]
    header = generic[0].split()
    body = [line for line in generic[1:] if not re.match(rf"\.param\s+{re.escape(parameter)}\b", line, re.I)]
    if not any(re.search(rf"=\s*{re.escape(parameter)}\b", line) for line in body):
        raise MeasurementError(f"the subcircuit {cell} does not use {parameter}")
    for value in dict.fromkeys(values):
        ports = [word for word in header[2:] if "=" not in word]
        out.append(" ".join([".subckt", f"{cell}_{value_name(value)}", *ports]))
        out += [re.sub(rf"=\s*{re.escape(parameter)}\b", f"={value}", line) for line in body]
    return "\n".join(top + out) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.lvs")
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="gate_booster")
    parser.add_argument("--parameter", default="c3_width")
    options = parser.parse_args(arguments)
    path = Path(options.netlist)
    if not path.is_file():
        raise MeasurementError(f"the netlist {path} is missing")
    return resolve(path.read_text(), options.cell.lower(), options.parameter).splitlines()


if __name__ == "__main__":
    sys.exit(run(main))

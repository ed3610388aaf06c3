import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

from klaxon import MeasurementError, run

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1",)
JUNCTIONS = ("ad", "as", "pd", "ps")
HEADER = "* {cell}: Magic's extraction with identical parallel devices joined, written by python3 -m klaxon.join"


def logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_device(line, multiplied=False):
    """Name, terminals, model and parameters of a kit device line, or None for any other line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    named = OrderedDict(word.split("=", 1) for word in words[1:] if "=" in word)
    model = positional[-1]
    if model not in TRANSISTORS + CAPACITORS:
        return None
    terminals = positional[:-1]
    if len(terminals) != (4 if model in TRANSISTORS else 2):
        raise MeasurementError(f"{words[0]} has {len(terminals)} terminals, which a {model} does not")
    if not multiplied and ("m" in named or "mult" in named):
        raise MeasurementError(f"{words[0]} already carries m or mult, which an extraction never writes")
    return words[0], terminals, model, named


def oriented(terminals, model, named):
    """A transistor with drain and source in name order, its junctions following them."""
    if model not in TRANSISTORS or terminals[0] <= terminals[2]:
        return terminals, named
    swapped = OrderedDict(named)
    for drain, source in (("ad", "as"), ("pd", "ps")):
        if drain in named or source in named:
            swapped[drain], swapped[source] = named.get(source, "0"), named.get(drain, "0")
    return [terminals[2], terminals[1], terminals[0], terminals[3]], swapped


def number(text, name):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasurementError(f"the value {text} of {name} is not a number")
    return float(match.group(1)) * suffixes.get(match.group(2), 1.0)


def join(text, cell):
    """The netlist with each group of identical parallel devices written once with m and mult."""
    lines = logical_lines(text)
    groups, order, others = OrderedDict(), [], []
    for index, line in enumerate(lines):
        device = split_device(line)
        if device is None:
            others.append((index, line))
            continue
        name, terminals, model, named = device
        terminals, named = oriented(terminals, model, named)
        shape = tuple((key, value) for key, value in named.items() if key not in JUNCTIONS)
        key = (model, tuple(terminals), shape)
        if key not in groups:
            groups[key] = []
            order.append((index, key))
        groups[key].append((name, named))

    placed = {index: line for index, line in others}
    for index, key in order:
        model, terminals, shape = key
        members = groups[key]
        name = members[0][0]
        count = len(members)
        words = [name, *terminals, model]
        if model in TRANSISTORS:
            for junction in JUNCTIONS:
                values = [number(named.get(junction, "0"), f"{member} {junction}") for member, named in members]
                words.append(f"{junction}={sum(values) / count:.6g}")
        words += [f"{key_}={value}" for key_, value in shape]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        placed[index] = " ".join(words)

    out = [HEADER.format(cell=cell)]
    out += [placed[index] for index in sorted(placed) if not (index == 0 and placed[index].startswith("*"))]
    before = sum(len(members) for members in groups.values())
    return "\n".join(out).rstrip("\n") + "\n", before, len(groups)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m klaxon.join",
                                     description="join identical parallel fingers of an extracted netlist")
    parser.add_argument("extracted", help="Magic's flat extraction of one cell")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    source = Path(options.extracted)
    if not source.is_file():
        raise MeasurementError(f"the extraction {source} is missing")
    cell = source.stem
    text, before, after = join(source.read_text(), cell)
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
        raise MeasurementError(f"{source} holds no subcircuit {cell}")
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    return [f"{cell}: {before} devices joined into {after}"]


if __name__ == "__main__":
    sys.exit(run(main))

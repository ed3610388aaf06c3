import argparse
import sys
from pathlib import Path

import klayout.db as db
import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.collections import PolyCollection

from klaxon import FULL_SCALE_PEAK, SETTLING_BAND, MeasurementError, run
from klaxon.records import read_wrdata, text_lines
from klaxon.settling import OUTPUTS, differential, holds, measure_hold
from klaxon.spectrum import amplitudes, check_level, dbfs, measure_sfdr, sample, sfdr
from klaxon.stress import ROLES

matplotlib.use("Agg")

SOFTWARE = "python3 -m klaxon.plots"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLOURS = {"tt": "#303030", "ss_cold": "#2060d0", "ss_hot": "#d04020", "ff_cold": "#20a060"}
RATE = 5e6
PERIODS, TONE = 128, 61
MODEL_POINTS, MODEL_TONE = 4096, 1951
STRESS_LIMIT_MV = 100
STRESSED = ("input", "flip", "bootstrap")
STRESS_SHOWN = 40
FLOOR_DBFS = -170
WIDTH = 6.4
DPI = 100

# drawn bottom up, with capm over metal4 so the capacitor plates show under the summing-node straps
LAYERS = {"diff": ((65, 20), "#20a020"), "poly": ((66, 20), "#d02020"), "metal1": ((68, 20), "#3050ff"),
          "metal2": ((69, 20), "#ff40c0"), "metal3": ((70, 20), "#30c0c0"), "metal4": ((71, 20), "#40c040"),
          "capm": ((89, 44), "#ffa000")}
TOP = "sh_core"
DRAWN = ("sh_core", "ota", "flip_switches")


def save(figure, path, description, revision):
    figure.savefig(path, dpi=DPI, metadata={"Software": SOFTWARE, "Description": f"{description}, revision {revision}"})
    plt.close(figure)
    return path


def need(path, maker):
    """The path, which must exist, else an error naming what makes it."""
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist: {maker} writes it")
    return path


def view_of(folder):
    """schematic or extracted, from the netlist of the cells that the run folder holds."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasurementError(f"{folder} holds no cells.spice, so the view of its run is unknown")
    return "extracted" if "* sh_core, extracted" in cells.read_text(errors="replace") else "schematic"


def read_values(path, count):
    """A record of one value a line after a '#' comment line."""
    lines = text_lines(need(path, "the model testbench"))
    if not lines[0].startswith("#"):
        raise MeasurementError(f"{path} does not begin with a '#' comment line")
    try:
        values = np.array([float(line) for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path} holds a line that is not one number") from None
    if len(values) != count:
        raise MeasurementError(f"{path} holds {len(values)} values, not {count}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path} holds a value that is not a number")
    return values


def read_ron(path):
    """Input level and on-resistance of each side, and the view that the comment line names."""
    lines = text_lines(need(path, "the model testbench"))
    views = [view for view in ("schematic", "extracted", "model") if lines[0].startswith("#") and view in lines[0]]
    if len(views) != 1:
        raise MeasurementError(f"the first line of {path} must be a '#' comment naming one view "
                               f"(schematic, extracted or model)")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 3 or any(len(words) != 3 for words in rows):
        raise MeasurementError(f"{path} must hold at least three rows of vin_v ron_p_ohm ron_n_ohm")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path} holds a resistance that is not positive or an input level out of order")
    return data, views[0]


def read_stress(path):
    """Supply and the peak of each device of the table that klaxon.stress writes."""
    lines = text_lines(need(path, "the stress testbench"))
    census, rows, vdd, figures = {}, [], None, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "role" and len(words) == 4 and words[1] in ROLES and words[2].isdigit():
            census[words[1]] = int(words[2])
        elif words[0] == "device":
            continue
        elif words[0] == "worst" and "against" in words:
            try:
                vdd = float(words[words.index("vdd") + 1])
            except (ValueError, IndexError):
                raise MeasurementError(f"{path} gives no number for vdd: {line.strip()[:80]}") from None
        elif words[0] == "worst":
            continue
        elif len(words) == 3 and words[1] == "=":
            figures[words[0]] = words[2]
        elif len(words) == 7 and words[1] in ROLES:
            try:
                rows.append((words[0], words[1], max(float(word) for word in words[3:6])))
            except ValueError:
                raise MeasurementError(f"{path} is garbled: {line.strip()[:80]}") from None
        else:
            raise MeasurementError(f"{path} is garbled: {line.strip()[:80]}")
    if not rows or vdd is None or "excess_mv" not in figures:
        raise MeasurementError(f"{path} is truncated: it lacks its devices, its worst line or its excess_mv")
    counted = {role: sum(1 for row in rows if row[1] == role) for role in ROLES}
    # a census from before a role existed leaves that role out
    counted = {role: count for role, count in counted.items() if count or role in census}
    if census != counted:
        raise MeasurementError(f"{path} lists {counted} devices where its census gives {census}")
    worst = (max(row[2] for row in rows) - vdd) * 1e3
    try:
        excess = float(figures["excess_mv"])
    except ValueError:
        raise MeasurementError(f"{path} gives excess_mv as {figures['excess_mv']!r}") from None
    # the table prints volts to 0.1 mV
    if abs(worst - excess) > 0.1:
        raise MeasurementError(f"the table of {path} peaks {worst:.2f} mV above vdd where its excess_mv is {excess:.2f} mV")
    return vdd, rows


def spectrum(runs, out, revision):
    folder = runs / "sfdr" / "tt"
    record = read_wrdata(need(folder / "sfdr.txt", "the sfdr testbench"))
    figures, _ = measure_sfdr(record, PERIODS, TONE)
    _, values = sample(record, PERIODS)
    transistor = amplitudes(values)
    view = view_of(folder)

    model = amplitudes(read_values(runs / "model" / "tt" / "model_4096.txt", MODEL_POINTS))
    model_sfdr, model_tone, spur = sfdr(model, MODEL_TONE)
    check_level(model_tone, 0.0)
    if spur == MODEL_TONE or np.argmax(model[1:]) + 1 != MODEL_TONE:
        raise MeasurementError(f"the model record's largest bin is not its tone at bin {MODEL_TONE}")

    figure, axes = plt.subplots(2, 1, figsize=(WIDTH, 5.2), sharex=True)
    panels = ((transistor, PERIODS, f"transistors ({view}), {PERIODS} points, SFDR {figures['sfdr_db']:.1f} dB"),
              (model, MODEL_POINTS, f"model, {MODEL_POINTS} points, SFDR {model_sfdr:.1f} dB"))
    for axis, (levels, count, label) in zip(axes, panels):
        frequency = np.arange(len(levels)) * RATE / count / 1e6
        level = np.array([dbfs(amplitude) for amplitude in levels])
        axis.vlines(frequency[1:], FLOOR_DBFS, level[1:], colors="#2060d0", linewidth=0.8 if count == PERIODS else 0.4)
        axis.set_ylim(FLOOR_DBFS, 10)
        axis.set_ylabel("dBFS")
        axis.set_title(label, fontsize=9)
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("frequency (MHz), fs = 5 MHz")
    axes[1].set_xlim(0, RATE / 2e6)
    figure.suptitle(f"Output spectrum at tt, 1.2 Vpp differential, revision {revision}", fontsize=10)
    figure.tight_layout()
    return save(figure, out / "spectrum.png", f"output spectrum at tt, transistors ({view}) and model", revision)


def settling(runs, out, revision):
    folder = runs / "settling" / "tt"
    record = read_wrdata(need(folder / "settling.txt", "the settling testbench"))
    view = view_of(folder)
    results = [measure_hold(record, *window) for window in holds(record)]
    full = [hold for hold in results if abs(hold.sample) >= 0.9 * 2 * FULL_SCALE_PEAK / 2]
    if not full:
        raise MeasurementError(f"{record.source} holds no full-scale hold")
    hold = max(full, key=lambda item: item.settle)

    inside = (record.time > hold.start - 5e-9) & (record.time < hold.stop)
    times = record.time[inside]
    values = differential(record, OUTPUTS, times)
    since = (times - hold.start) * 1e9
    settle = hold.settle * 1e9
    common = float(np.mean([record.at(name, [hold.sampled_at])[0] for name in ("v(vinp)", "v(vinn)")]))

    figure, (whole, zoom) = plt.subplots(2, 1, figsize=(WIDTH, 5.2), sharex=True)
    whole.plot(since, values, color="#2060d0", linewidth=1)
    whole.axhline(hold.final, color="#808080", linewidth=0.6, linestyle=":")
    whole.set_ylabel("voutp - voutn (V)")
    whole.set_title(f"hold of {hold.sample:+.3f} V at input common mode {common:.2f} V, transistors ({view})", fontsize=9)
    zoom.plot(since, (values - hold.final) * 1e3, color="#2060d0", linewidth=1)
    zoom.axhspan(-SETTLING_BAND * 1e3, SETTLING_BAND * 1e3, color="#40c040", alpha=0.25,
                 label=f"final value ± {SETTLING_BAND * 1e3:.1f} mV")
    zoom.set_ylim(-5 * SETTLING_BAND * 1e3, 5 * SETTLING_BAND * 1e3)
    zoom.set_ylabel("from final value (mV)")
    zoom.set_xlabel("time from the p2 edge (ns)")
    for axis in (whole, zoom):
        axis.axvline(settle, color="#d04020", linewidth=0.8, linestyle="--")
        axis.grid(alpha=0.3)
    zoom.set_xlim(-5, max(100, 2 * settle))
    zoom.annotate(f"settled at {settle:.1f} ns", (settle, 3 * SETTLING_BAND * 1e3), xytext=(6, 0),
                  textcoords="offset points", color="#d04020", fontsize=8)
    zoom.legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Full-scale hold edge at tt, revision {revision}", fontsize=10)
    figure.tight_layout()
    return save(figure, out / "settling.png", f"full-scale hold edge at tt, transistors ({view})", revision)


def switch_resistance(runs, out, revision):
    curves = {corner: read_ron(runs / "model" / corner / "ron.txt") for corner in CORNERS}
    views = {view for _, view in curves.values()}
    if len(views) != 1:
        raise MeasurementError(f"the corners' on-resistance files name different views: {', '.join(sorted(views))}")
    view = views.pop()

    figure, axis = plt.subplots(figsize=(WIDTH, 3.8))
    for corner, (data, _) in curves.items():
        # the fit measures one boot_switch, so both columns are the same and one line is drawn
        if np.array_equal(data[:, 1], data[:, 2]):
            axis.plot(data[:, 0], data[:, 1], color=COLOURS[corner], linewidth=1.2, label=f"{corner}, both sides")
            continue
        axis.plot(data[:, 0], data[:, 1], color=COLOURS[corner], linewidth=1.2, label=f"{corner}, vinp side")
        axis.plot(data[:, 0], data[:, 2], color=COLOURS[corner], linewidth=1.2, linestyle="--", label=f"{corner}, vinn side")
    axis.set_xlabel("input voltage (V)")
    axis.set_ylabel("on-resistance (Ω)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    axis.set_title(f"Input switch on-resistance ({view}), four corners, revision {revision}", fontsize=10)
    figure.tight_layout()
    return save(figure, out / "switch_resistance.png", f"input switch on-resistance ({view}) at four corners", revision)


def stress(runs, out, revision):
    tables, views = {}, set()
    for corner in CORNERS:
        folder = runs / "stress" / corner
        vdd, rows = read_stress(folder / "post.log")
        tables[corner] = {name: (peak - vdd) * 1e3 for name, role, peak in rows if role in STRESSED}
        views.add(view_of(folder))
    names = sorted(tables["tt"])
    if not names:
        raise MeasurementError("the stress table at tt lists no input, flip switch or bootstrap device")
    for corner, table in tables.items():
        if sorted(table) != names:
            raise MeasurementError(f"the stress table at {corner} lists other devices than at tt")
    if len(views) != 1:
        raise MeasurementError("the stress runs of the four corners were not made on the same view")
    view = views.pop()
    names.sort(key=lambda name: max(table[name] for table in tables.values()))
    names = names[-STRESS_SHOWN:]

    figure, axis = plt.subplots(figsize=(WIDTH, 1.2 + 0.13 * len(names)))
    rows = np.arange(len(names))
    for corner, table in tables.items():
        axis.plot([table[name] for name in names], rows, "o", markersize=3, color=COLOURS[corner], label=corner)
    axis.axvline(STRESS_LIMIT_MV, color="#d04020", linewidth=1, label=f"limit {STRESS_LIMIT_MV} mV")
    axis.axvline(0, color="#808080", linewidth=0.6)
    axis.set_yticks(rows, [name.removeprefix("xdut.") for name in names], fontsize=6)
    axis.set_ylim(-1, len(names))
    axis.set_xlabel("largest of |vgs|, |vgd|, |vds| less vdd (mV)")
    axis.grid(axis="x", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"Peak stress of the {len(names)} most stressed input and flip devices ({view}), revision {revision}",
                   fontsize=9)
    figure.tight_layout()
    return save(figure, out / "stress.png", f"peak stress above vdd of the bootstrap devices ({view}) at four corners", revision)


def layout(gds, out, revision):
    need(Path(gds), "make layout")
    drawing = db.Layout()
    try:
        drawing.read(str(gds))
    except RuntimeError as error:
        raise MeasurementError(f"{gds} can't be read: {error}") from None
    tops = drawing.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{gds} holds {len(tops)} top cells, not one")
    top = tops[0]
    name = top.name
    box = top.dbbox()

    # a wide core keeps its short strip, a square block gets a square picture
    height = min(max(WIDTH * 1.25 * box.height() / max(box.width(), 1e-9), 2.6), WIDTH)
    figure, axis = plt.subplots(figsize=(WIDTH, height))
    for layer_name, ((layer, datatype), colour) in LAYERS.items():
        index = drawing.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        if region.is_empty():
            raise MeasurementError(f"{gds} draws nothing on {layer_name} ({layer}/{datatype}) in {name}")
        region.merge()
        scale = drawing.dbu
        shapes = [[(point.x * scale, point.y * scale) for point in polygon.resolved_holes().each_point_hull()]
                  for polygon in region.each()]
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors=colour, linewidths=0.2, alpha=0.45))
        axis.plot([], [], "s", color=colour, alpha=0.6, label=layer_name)

    axis.set_xlim(box.left, box.right)
    axis.set_ylim(box.bottom - 0.18 * box.height(), box.top)
    axis.set_aspect("equal")
    axis.set_xticks([])
    axis.set_yticks([])
    decade = 10 ** np.floor(np.log10(box.width() / 5))
    bar = max(step * decade for step in (1, 2, 5) if step * decade <= box.width() / 5)
    left, base = box.left + 0.02 * box.width(), box.bottom - 0.12 * box.height()
    axis.plot([left, left + bar], [base, base], color="black", linewidth=2)
    axis.text(left + bar / 2, base + 0.02 * box.height(), f"{bar:g} µm", ha="center", va="bottom", fontsize=7)
    axis.legend(fontsize=6, ncol=7, loc="lower right", frameon=False)
    axis.set_title(f"{name} drawn layout, {box.width():.1f} × {box.height():.1f} µm, revision {revision}", fontsize=9)
    figure.tight_layout()
    return save(figure, out / f"{name}_layout.png", f"{name} drawn layout from {gds}", revision)


def main(arguments):
    parser = argparse.ArgumentParser(prog=SOFTWARE)
    parser.add_argument("--revision", required=True, help="revision of the sign-off run that the curves come from")
    parser.add_argument("--runs", default="build/signoff/klaxon_hold/spec", help="the sign-off run's spec folder")
    parser.add_argument("--layout", nargs="+", default=[f"build/layout/{cell}.gds" for cell in DRAWN])
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(arguments)

    runs, out = Path(options.runs), Path(options.out)
    if not runs.is_dir():
        raise MeasurementError(f"{runs} is not a folder of sign-off runs")
    out.mkdir(parents=True, exist_ok=True)

    # every curve is tried, so one missing run holds back only its own picture
    written, failed = [], []
    for curve in (spectrum, settling, switch_resistance, stress):
        try:
            written.append(curve(runs, out, options.revision))
        except (MeasurementError, OSError) as error:
            plt.close("all")
            failed.append(f"{curve.__name__}: {error}")
    for gds in options.layout:
        try:
            written.append(layout(gds, out, options.revision))
        except (MeasurementError, OSError) as error:
            plt.close("all")
            failed.append(f"layout of {gds}: {error}")
    if failed:
        total = len(written) + len(failed)
        raise MeasurementError(f"{len(failed)} of {total} curves were not drawn ({len(written)} were): " + "; ".join(failed))
    return [f"wrote {path}" for path in written]


if __name__ == "__main__":
    sys.exit(run(main))

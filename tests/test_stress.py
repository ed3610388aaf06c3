import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from klaxon import MeasurementError
from klaxon import netlist as spice
from klaxon.records import read_raw
from klaxon.stress import check_counts, main, peaks, required_nodes, stressed_devices, worst
from synthetic import write_raw

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "stress"
CHECKED = ["xdut.xbp.xm1", "xdut.xbp.xm2", "xdut.xgb.xm1", "xdut.xgb.xm2", "xdut.xmsum"]
NODES = ["clk", "inp", "outp", "sum", "vcm", "vdd", "xdut.gsum", "xdut.xbp.gate", "xdut.xgb.boost", "xdut.xgb.clkb"]
COUNTS = ["--expect", "input=0", "--expect", "flip=0", "--expect", "bootstrap=2", "--expect", "booster=2", "--expect", "line=1"]
FLAT = CASE / "flat"
FLAT_COUNTS = ["--expect", "input=28", "--expect", "flip=0", "--expect", "bootstrap=0", "--expect", "booster=0", "--expect", "line=0"]
US = 1e-6


def waveforms(gate_peak=1.95, booster_peak=2.8, early_peak=1.8):
    """Five instants 0.5 us apart, every node steady except the clock, the bootstrap gate and the booster line."""
    steady = {"vdd": 1.8, "vcm": 0.9, "inp": 0.6, "outp": 0.6, "sum": 0.9, "xdut.xgb.boost": 1.8, "xdut.xgb.clkb": 0.0}
    nodes = {name: np.full(5, value) for name, value in steady.items()}
    nodes["clk"] = np.array([0, 1.8, 0, 1.8, 0])
    nodes["xdut.xbp.gate"] = np.array([early_peak, 0, gate_peak, 0, 0])
    nodes["xdut.gsum"] = np.array([0.9, 0.9, 0.9, booster_peak, 0.9])
    return nodes


def case_folder(tmp_path, nodes, bare=("clk", "xdut.xbp.gate")):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    names = ["time"] + [name if name in bare else f"v({name})" for name in nodes]
    write_raw(tmp_path / "stress.raw", names, [np.arange(5) * 0.5 * US, *nodes.values()])
    return tmp_path


def figures_of(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if "=" in line)}


def test_devices_of_the_case():
    devices, ground, roles = stressed_devices(spice.read(CASE / "run.sp"))
    assert sorted(device.path for device in devices) == CHECKED
    assert roles == {"xdut.xbp.xm1": "bootstrap", "xdut.xbp.xm2": "bootstrap", "xdut.xgb.xm1": "booster",
                     "xdut.xgb.xm2": "booster", "xdut.xmsum": "line"}
    assert "vss" in ground
    booster_line = next(device for device in devices if device.path == "xdut.xmsum")
    assert booster_line.nodes == {"d": "sum", "g": "xdut.gsum", "s": "vcm", "b": "vss"}
    assert required_nodes(devices, ground) == NODES


def test_peaks_by_hand(tmp_path):
    # xbp.xm2 sees the 1.95 V gate against its grounded clock; the booster line reaches 2.8 V over vcm 0.9 V,
    # so xmsum has 1.9 V gate to source and xgb.xm1 1.9 V drain to source
    folder = case_folder(tmp_path, waveforms())
    devices, ground, _ = stressed_devices(spice.read(folder / "run.sp"))
    table = {device.path: values for device, *values in peaks(devices, read_raw(folder / "stress.raw"), ground)}
    assert table["xdut.xbp.xm2"] == pytest.approx([1.8, 1.95, 1.8])
    assert table["xdut.xbp.xm1"] == pytest.approx([1.35, 1.35, 0.0])
    assert table["xdut.xmsum"] == pytest.approx([1.9, 1.9, 0.0])
    assert table["xdut.xgb.xm1"] == pytest.approx([0.9, 1.0, 1.9])
    assert table["xdut.xgb.xm2"] == pytest.approx([1.8, 1.8, 0.0])


@pytest.mark.parametrize("gate_peak, booster_peak, device, excess", [(1.95, 2.8, "xdut.xbp.xm2", 150.0),
                                                                        (1.85, 3.0, "xdut.xgb.xm1", 300.0)])
def test_worst_device_in_both_orders(tmp_path, gate_peak, booster_peak, device, excess):
    folder = case_folder(tmp_path, waveforms(gate_peak, booster_peak))
    lines = main([str(folder / "stress.raw"), "--vdd", "1.8", *COUNTS])
    assert figures_of(lines) == pytest.approx({"devices": 5, "excess_mv": excess, "excess_steady_mv": excess})
    assert any(line.startswith(f"worst {device} ") or (excess == 300.0 and line.startswith("worst xdut.xmsum "))
               for line in lines)
    assert sum("=" in line for line in lines) == 3


@pytest.mark.parametrize("early, whole, steady", [(2.3, 500.0, 150.0), (1.5, 150.0, 150.0)])
def test_peak_before_the_first_microsecond(tmp_path, early, whole, steady):
    # the bootstrap gate reaches early at 0 us and 1.95 V at 1 us, so only the second counts as steady
    folder = case_folder(tmp_path, waveforms(early_peak=early))
    figures = figures_of(main([str(folder / "stress.raw"), "--vdd", "1.8", *COUNTS]))
    assert figures["excess_mv"] == pytest.approx(whole)
    assert figures["excess_steady_mv"] == pytest.approx(steady)


def test_record_shorter_than_the_steady_window_fails(tmp_path):
    folder = case_folder(tmp_path, waveforms())
    names = ["time", "clk"] + [f"v({name})" for name in NODES if name != "clk"]
    nodes = waveforms()
    write_raw(folder / "stress.raw", names, [np.arange(5) * 0.25 * US, nodes["clk"], *(nodes[name] for name in NODES if name != "clk")])
    with pytest.raises(MeasurementError, match="before a whole period after 1000 ns"):
        main([str(folder / "stress.raw"), "--vdd", "1.8", *COUNTS])


def test_worst_picks_the_largest_peak():
    first, second = ("a", 1.0, 1.9, 0.5), ("b", 1.95, 0.2, 0.1)
    assert worst([first, second])[0] == "b"
    assert worst([second, first])[0] == "b"


def test_missing_node_fails(tmp_path):
    nodes = waveforms()
    del nodes["xdut.xgb.clkb"]
    folder = case_folder(tmp_path, nodes)
    with pytest.raises(MeasurementError, match="lacks the node xdut.xgb.clkb"):
        main([str(folder / "stress.raw"), "--vdd", "1.8", *COUNTS])


def test_truncated_raw_fails(tmp_path):
    folder = case_folder(tmp_path, waveforms())
    blob = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(blob[:-20])
    with pytest.raises(MeasurementError, match="truncated"):
        main([str(folder / "stress.raw"), "--vdd", "1.8", *COUNTS])


def test_deck_without_bootstrap_devices_fails(tmp_path):
    folder = case_folder(tmp_path, waveforms())
    deck = (folder / "run.sp").read_text().replace("xdut vdd vss clk vcm inp outp sum core", "xdut outp sum vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1")
    (folder / "run.sp").write_text(deck)
    with pytest.raises(MeasurementError, match="no transistor"):
        main([str(folder / "stress.raw"), "--vdd", "1.8", *COUNTS])


def test_other_transistor_in_a_bootstrap_cell_fails(tmp_path):
    folder = case_folder(tmp_path, waveforms())
    cells = (folder / "cells.spice").read_text().replace("XM2 boost clkb vdd vdd sky130_fd_pr__pfet_01v8", "XM2 boost clkb vdd vdd sky130_fd_pr__pfet_01v8_hvt")
    (folder / "cells.spice").write_text(cells)
    with pytest.raises(MeasurementError, match="pfet_01v8_hvt"):
        main([str(folder / "stress.raw"), "--vdd", "1.8", *COUNTS])


def test_undefined_cell_fails(tmp_path):
    folder = case_folder(tmp_path, waveforms())
    (folder / "cells.spice").write_text((folder / "cells.spice").read_text().replace(".subckt core", ".subckt kernel"))
    with pytest.raises(MeasurementError, match="defined nowhere"):
        main([str(folder / "stress.raw"), "--vdd", "1.8", *COUNTS])


def test_supply_is_required(tmp_path, monkeypatch):
    folder = case_folder(tmp_path, waveforms())
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasurementError, match="VDD"):
        main([str(folder / "stress.raw"), *COUNTS])
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    lines = main([str(folder / "stress.raw"), *COUNTS])
    assert "excess_mv = -30" in lines


def test_list_of_nodes_to_save():
    assert main(["--list-nodes", "--deck", str(CASE / "run.sp")]) == NODES


def test_command(tmp_path):
    folder = case_folder(tmp_path, waveforms())
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"}
    command = [sys.executable, "-m", "klaxon.stress", *COUNTS]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-3:] == ["devices = 5", "excess_mv = 150", "excess_steady_mv = 150"]
    assert len(done.stdout.splitlines()) == 5 + 1 + 5 + 2 + 3
    done = subprocess.run(command[:-2], capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode != 0 and done.stdout == "" and "no expected device count is given for line" in done.stderr
    (folder / "stress.raw").write_bytes(b"")
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)
    assert done.returncode != 0 and done.stdout == "" and "empty" in done.stderr


def test_cell_netlisted_by_xschem(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nxamp vdd 0 inp inn outp outn cm nb ota\n.end\n")
    netlist = spice.read(deck, [ROOT / "tests" / "cases" / "budget" / "ota.spice"])
    assert netlist.subcircuits["ota"].ports == ["vdd", "vss", "inp", "inn", "outp", "outn", "cmfb", "nbias"]
    devices, _, _, _ = spice.flatten(netlist)
    assert [(device.path, device.nodes["g"], device.nodes["s"]) for device in devices] == [("xamp.xm1", "inp", "xamp.tail")]
    assert [element.name for element in netlist.top] == ["xamp"]


def flat_folder(tmp_path, drop=None, extra=None):
    """The flat core case with a synthetic record of every node it needs, less one device line or plus one."""
    text = (FLAT / "sh_core.spice").read_text()
    if drop:
        kept = [line for line in text.splitlines() if not line.startswith(f"{drop} ")]
        assert len(kept) == len(text.splitlines()) - 1
        text = "\n".join(kept) + "\n"
    if extra:
        text = text.replace(".ends", f"{extra}\n.ends")
    (tmp_path / "sh_core.spice").write_text(text)
    shutil.copy(FLAT / "run.sp", tmp_path / "run.sp")
    devices, ground, _ = stressed_devices(spice.read(FLAT / "run.sp"))
    nodes = required_nodes(devices, ground)
    levels = {"vdd": 1.8, "p1": 1.8, "p1b": 0.0, "vinp": 1.2, "vinn": 0.6, "botp": 1.2, "botn": 0.6}
    columns = [np.full(5, levels.get(node, 0.9)) for node in nodes]
    columns[nodes.index("xdut.xbootp_gate")] = np.array([0.0, 3.0, 2.9, 2.8, 2.9])
    write_raw(tmp_path / "stress.raw", ["time"] + [f"v({node})" for node in nodes], [np.arange(5) * 0.5 * US, *columns])
    return tmp_path


def test_flat_core_counts_each_finger_once(tmp_path):
    netlist = spice.read(FLAT / "run.sp")
    fingers, _, _, _ = spice.flatten(netlist)
    devices, _, roles = stressed_devices(netlist)
    assert len(fingers) == 40
    assert len(devices) == 28 and set(roles.values()) == {"input"}
    folder = flat_folder(tmp_path)
    lines = main([str(folder / "stress.raw"), "--vdd", "1.8", *FLAT_COUNTS])
    # the gate at 3.0 V, and 2.9 V after 1 us, against the cell's own nodes at 0.9 V
    assert figures_of(lines) == pytest.approx({"devices": 28, "excess_mv": 300.0, "excess_steady_mv": 200.0})
    assert "role input       28 devices" in lines


@pytest.mark.parametrize("drop", ["X8", "X36"])
def test_flat_core_without_a_device_fails(tmp_path, drop):
    # X8 is M8 of the positive switch and X36 M9 of the negative one, each drawn as one finger
    folder = flat_folder(tmp_path, drop=drop)
    with pytest.raises(MeasurementError, match="input holds 27, not 28"):
        main([str(folder / "stress.raw"), "--vdd", "1.8", *FLAT_COUNTS])


def test_flat_core_without_one_of_two_fingers_still_counts_the_device(tmp_path):
    folder = flat_folder(tmp_path, drop="X3")
    assert figures_of(main([str(folder / "stress.raw"), "--vdd", "1.8", *FLAT_COUNTS]))["devices"] == 28


def test_flat_core_with_an_extra_device_fails(tmp_path):
    folder = flat_folder(tmp_path, extra="X99 xbootp_pgate xbootp_gate vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15")
    with pytest.raises(MeasurementError, match="input holds 29, not 28"):
        main([str(folder / "stress.raw"), "--vdd", "1.8", *FLAT_COUNTS])


def test_counts_of_every_role():
    roles = {"a": "input", "b": "bootstrap", "c": "booster", "d": "booster", "e": "line", "f": "flip"}
    expected = {"input": 1, "flip": 1, "bootstrap": 1, "booster": 2, "line": 1}
    assert check_counts(roles, expected)[3] == "role booster      2 devices"
    with pytest.raises(MeasurementError, match="booster holds 2, not 3; line holds 1, not 0"):
        check_counts(roles, dict(expected, booster=3, line=0))
    with pytest.raises(MeasurementError, match="no expected device count is given for bootstrap"):
        check_counts(roles, {"input": 1, "flip": 1, "booster": 2, "line": 1})


def test_every_transistor_of_the_flip_switches_is_one_role(tmp_path):
    # the case's core renamed: its bootstrap, booster, line and other transistors all count as flip
    folder = case_folder(tmp_path, waveforms())
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        path.write_text(path.read_text().replace(" core", " flip_switches"))
    devices, _, roles = stressed_devices(spice.read(folder / "run.sp"))
    assert sorted(roles) == sorted(CHECKED + ["xdut.xmota"]) and set(roles.values()) == {"flip"}


def test_bad_expectation_is_refused():
    with pytest.raises(SystemExit):
        main(["--expect", "core=28", "--list-nodes", "--deck", str(CASE / "run.sp")])


BOOSTER_CELL = """.subckt gate_booster vdd vss clk clkb ref gate
XM8 gate pgate ctop ctop sky130_fd_pr__pfet_01v8 L=0.15 W=5
XM4 pgate gate ctop ctop sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM5 cbot clk pgate vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
XM13 pgate gate cbot vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42
XM6 ref clk cbot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM9 cbot gate ref vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XM12 cbot clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
XC3 ctop cbot sky130_fd_pr__cap_mim_m3_1 W=9.5 L=9.5
.ends
"""

# the same OTA with its reset booster as a subcircuit and as Magic extracts it, flat with renumbered devices,
# some of them with drain and source exchanged
DRAWN_OTA = {
    "schematic": """.subckt ota vdd vss inp x1n x1p p1e p1eb vcm
xreset vdd vss p1e p1eb vcm reset_gate gate_booster
XM12 x1n reset_gate x1p vss sky130_fd_pr__nfet_01v8 L=0.15 W=4
XM1 x1n inp sp vss sky130_fd_pr__nfet_01v8 L=0.9 W=14
.ends
""",
    "extracted": """.subckt ota vdd vss inp x1n x1p p1e p1eb vcm
X3 reset_gate xreset_pgate xreset_ctop xreset_ctop sky130_fd_pr__pfet_01v8 l=0.15 w=5
X7 xreset_ctop reset_gate xreset_pgate xreset_ctop sky130_fd_pr__pfet_01v8 l=0.15 w=1
X9 xreset_pgate p1e xreset_cbot vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
X11 xreset_cbot reset_gate xreset_pgate vss sky130_fd_pr__nfet_01v8 l=0.5 w=0.42
X12 vcm p1e xreset_cbot vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
X14 vcm reset_gate xreset_cbot vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5
X15 vss p1eb xreset_cbot vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 m=4 mult=4
X20 x1n reset_gate x1p vss sky130_fd_pr__nfet_01v8 l=0.15 w=4
X21 sp inp x1n vss sky130_fd_pr__nfet_01v8 l=0.9 w=14
X30 xreset_ctop xreset_cbot sky130_fd_pr__cap_mim_m3_1 l=9.5 w=9.5
.ends
""",
}


@pytest.mark.parametrize("view, line", [("schematic", "xdut.xm12"), ("extracted", "xdut.x20")])
def test_booster_drawn_inside_the_ota_in_either_view(tmp_path, view, line):
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\nxdut vdd 0 inp x1n x1p p1e p1eb vcm ota\n.end\n")
    (tmp_path / "cells.spice").write_text(BOOSTER_CELL + DRAWN_OTA[view])
    devices, _, roles = stressed_devices(spice.read(deck, [tmp_path / "cells.spice"]))
    # M6 and M5 are alike M9 and M13 but for their gate, so p1e is no line; the pair is in no role
    assert sorted(roles.values()) == ["booster"] * 7 + ["line"]
    assert [path for path, kind in roles.items() if kind == "line"] == [line]
    assert next(device for device in devices if device.path == line).nodes["g"] == "xdut.reset_gate"


def test_extracted_booster_without_its_battery_switch_has_no_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\nxdut vdd 0 inp x1n x1p p1e p1eb vcm ota\n.end\n")
    flat = "\n".join(line for line in DRAWN_OTA["extracted"].splitlines() if not line.startswith("X3 "))
    (tmp_path / "cells.spice").write_text(BOOSTER_CELL + flat + "\n")
    _, _, roles = stressed_devices(spice.read(deck, [tmp_path / "cells.spice"]))
    assert "line" not in roles.values()
    with pytest.raises(MeasurementError, match="booster holds 6, not 7; line holds 0, not 1"):
        check_counts(roles, {"input": 0, "flip": 0, "bootstrap": 0, "booster": 7, "line": 1})

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from klaxon import MeasurementError
from klaxon import budget as model
from klaxon.noise import combine, read_integrated

ROOT = Path(__file__).parents[1]

# the values of the plan's error budget, which the equations must reproduce
PLAN = dict(model.DESIGN, cc=3.0e-12, gm1=0.66e-3, r_flip=500.0, tail_tt=120e-6, tail_ss_cold=60e-6, r_sum=200.0,
            r_input=150.0, other_noise=40e-6)
KT = model.BOLTZMANN * model.NOISE_KELVIN
CASE = ROOT / "tests" / "cases" / "budget"
CARDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"


def test_kt_over_c_of_2_pf_at_85_c():
    # 2 x 1.380649e-23 x 358.15 / 2 pF = 4.945e-9 V^2, so 70.3 uV rms
    assert model.across_cs(2e-12, kelvin=358.15) == pytest.approx(70.32e-6, abs=0.05e-6)
    assert model.across_cs(1e-12) == pytest.approx(70.32e-6 * math.sqrt(2), abs=0.05e-6)
    # the summing node's own capacitance shares the noise with Cs
    assert model.across_cs(1.5e-12, 0.5e-12) == pytest.approx(70.32e-6, abs=0.05e-6)
    assert model.across_cs(0.5e-12, 1.5e-12) == pytest.approx(70.32e-6, abs=0.05e-6)


def single_pole(omega_t, points=4000):
    frequency = np.logspace(0, 12, points)
    return frequency, omega_t / (2j * np.pi * frequency)


def test_closed_loop_bandwidth_of_a_single_pole():
    # T = wt / s closes to 1 / (1 + s / wt): noise bandwidth wt / 4 Hz, and 1/f weight ln(fc / 1 Hz) = 17.22 at 30 MHz
    frequency, gain = single_pole(2 * math.pi * 30e6)
    bandwidth, weight = model.closed_loop_bandwidth(frequency, gain)
    assert bandwidth == pytest.approx(2 * math.pi * 30e6 / 4, rel=2e-3)
    assert weight == pytest.approx(math.log(30e6), rel=2e-3)
    # a grid from 1 kHz holds the response flat below it
    start = np.searchsorted(frequency, 1e3)
    assert model.closed_loop_bandwidth(frequency[start:], gain[start:])[1] == pytest.approx(weight, rel=2e-3)


def test_closed_loop_bandwidth_cut_short_fails():
    frequency, gain = single_pole(2 * math.pi * 30e6)
    with pytest.raises(MeasurementError, match="cut short"):
        model.closed_loop_bandwidth(frequency[:2000], gain[:2000])
    with pytest.raises(MeasurementError, match="rising"):
        model.closed_loop_bandwidth(frequency[::-1], gain[::-1])


def hold_state(beta=0.9, gm1=1e-3, cc=5e-12, **values):
    """A single-pole hold loop with its crossover at beta gm1 / Cc and devices of channel noise 4kT (2/3) gm."""
    thermal = 4 * KT * 2 / 3 * gm1
    state = dict(gm_pair=gm1, gm_second=4e-3, r_zero=0.0, r_flip=0.0, beta=beta, sid_pair_flicker=thermal,
                 sid_pair_thermal=thermal, sid_load_flicker=0.0, sid_load_thermal=0.0, sid_second_thermal=0.0,
                 sid_sink_thermal=0.0, bandwidth=beta * gm1 / cc / 4, log_bandwidth=17.0)
    state.update(values)
    return state


def test_first_stage_is_2kt_over_beta_cc():
    terms = model.hold_terms(hold_state(), 2e-12)
    assert terms["OTA input pair"] == pytest.approx(math.sqrt(2 * KT * 2 / 3 / (0.9 * 5e-12)), rel=1e-9)
    assert terms["OTA loads"] == 0
    thermal = 4 * KT * 2 / 3 * 0.5e-3
    terms = model.hold_terms(hold_state(sid_load_thermal=thermal, sid_load_flicker=thermal), 2e-12)
    assert terms["OTA loads"] ** 2 == pytest.approx(0.5 * terms["OTA input pair"] ** 2, rel=1e-9)


def test_flicker_adds_its_weighted_density():
    # 1e-22 A^2/Hz above the floor at 1 kHz is 1e-19 A^2 of 1/f, over a weight of 17 and (gm1 beta)^2 = 8.1e-7 S^2
    base = model.hold_terms(hold_state(), 2e-12)["OTA input pair"]
    state = hold_state()
    more = model.hold_terms(dict(state, sid_pair_flicker=state["sid_pair_thermal"] + 1e-22), 2e-12)["OTA input pair"]
    assert more ** 2 - base ** 2 == pytest.approx(2 * 1e-19 * 17 / 8.1e-7, rel=1e-9)


def test_second_stage_is_kt_over_cout():
    # the second stage gives 2kT gamma / Cout, the sinks gm8/gm6 of it, and Rz 2kT Rz gm6 / Cout
    cout, gm6 = 2e-12, 4e-3
    terms = model.hold_terms(hold_state(sid_second_thermal=4 * KT * 2 / 3 * gm6, sid_sink_thermal=4 * KT * 2 / 3 * gm6 / 2,
                                        r_zero=150.0), cout)
    assert terms["OTA second stage"] == pytest.approx(math.sqrt(2 * KT * 2 / 3 / cout), rel=1e-9)
    assert terms["OTA sinks"] ** 2 == pytest.approx(0.5 * terms["OTA second stage"] ** 2, rel=1e-9)
    assert terms["OTA Rz"] == pytest.approx(math.sqrt(2 * KT * 150.0 * gm6 / cout), rel=1e-9)


def test_flip_switch_noise_by_hand():
    # 2kT R wt with 500 ohm and wt = 2 pi 30 MHz at 85 C: 9.889e-21 x 500 x 1.885e8 = 9.32e-10 V^2, so 30.5 uV
    terms = model.hold_terms(hold_state(r_flip=500.0, bandwidth=2 * math.pi * 30e6 / 4), 2e-12)
    assert terms["flip switches"] == pytest.approx(30.53e-6, abs=0.05e-6)


def test_hold_state_needs_every_value(tmp_path):
    (tmp_path / "hold_op.txt").write_text("gm_pair = 1e-3\nbeta = 0.92\n")
    with pytest.raises(MeasurementError, match="holds no gm_second"):
        model.read_values(tmp_path / "hold_op.txt", list(model.HOLD))
    (tmp_path / "hold_op.txt").write_text("gm_pair = 1e-3 mS\n")
    with pytest.raises(MeasurementError, match="garbled"):
        model.read_values(tmp_path / "hold_op.txt", ["gm_pair"])
    with pytest.raises(MeasurementError, match="missing"):
        model.read_hold(tmp_path / "nowhere")
    # a failed ngspice noise run leaves a stale negative value behind
    values = dict.fromkeys((name for name in model.HOLD if "bandwidth" not in name), 1.0)
    values["sid_pair_thermal"] = -0.00292449
    (tmp_path / "hold_op.txt").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    with pytest.raises(MeasurementError, match="sid_pair_thermal = -0.00292449 can't be"):
        model.read_hold(tmp_path)


def test_settling_terms_by_hand():
    # 0.6 V at tail/Cc = 60 uA / 3 pF = 20 V/us takes 30 ns
    assert model.slew_time(0.6, 3e-12, 60e-6) == pytest.approx(30e-9)
    # 0.66 mS into 3 pF is 35.0 MHz, so tau = 1 / (0.87 x 2 pi x 35.0 MHz) = 5.22 ns, and ln(1000) = 6.91 of them
    unity = model.unity_gain_hz(0.66e-3, 3e-12)
    assert unity == pytest.approx(35.01e6, rel=1e-3)
    assert model.time_constant(0.87, unity) == pytest.approx(5.225e-9, rel=1e-3)
    assert model.time_constants(0.6, 0.6e-3) == pytest.approx(6.908, abs=1e-3)


def test_distortion_adds_in_phase():
    assert model.in_phase_dbc(-80, -74) == pytest.approx(-70.47, abs=0.01)
    assert model.in_phase_dbc(-80, -80) == pytest.approx(-73.98, abs=0.01)


def test_mim_unit_by_hand():
    # 2 fF/um^2 x (15.66 + 0.15)^2 um^2 = 0.4999 pF; the low card gives 1.78 fF/um^2 x 15.715^2 = 0.4396 pF
    assert model.mim_capacitance(15.66, 15.66) == pytest.approx(0.49992e-12, rel=1e-4)
    assert model.mim_capacitance(15.66, 15.66, "low") == pytest.approx(0.43959e-12, rel=1e-4)
    assert model.mim_scale("low") == pytest.approx(0.89)


@pytest.mark.parametrize("corner", ["nom", "low", "high"])
def test_mim_coefficients_match_the_kit(corner):
    text = (CARDS / f"parameters_cap_{corner}.spice").read_text()

    def value(name):
        base, shift = re.search(rf"\.param {name} = \{{([-\d.e+]+)\+corner_factor\*([-\d.e+]+)\}}", text).groups()
        return float(base) + float(shift)

    area, growth = model.MIM[corner]
    assert value("sw_cap_mim_ca") == pytest.approx(area, rel=1e-3)
    assert value("sw_cap_mim_dw") * 1e6 == pytest.approx(growth, rel=1e-3)
    card = (CARDS / "models_capacitors.spice").read_text()
    assert "carea = {sw_cap_mim_ca*wc*lc*" in card and "wc = {w+sw_cap_mim_dw*1e6}" in card


def test_capacitors_from_netlists():
    caps, sources = model.capacitors(CASE)
    assert caps["cs"]["nom"] == pytest.approx(4 * 0.49992e-12, rel=1e-4)
    assert caps["cs"]["low"] == pytest.approx(4 * 0.43959e-12, rel=1e-4)
    assert caps["cc"]["nom"] == pytest.approx(2 * 2e-15 * 27.53**2, rel=1e-4)
    assert sources == {"cs": str(CASE / "sample_caps.spice"), "cc": str(CASE / "ota.spice")}


def test_capacitors_without_netlists(tmp_path):
    caps, sources = model.capacitors(tmp_path)
    assert caps["cs"]["low"] == pytest.approx(0.89 * 2e-12)
    assert set(sources.values()) == {"the design table"}


def test_unequal_sides_give_the_smaller(tmp_path):
    text = (CASE / "sample_caps.spice").read_text().replace("XC8 topn botn", "XC8 topn vss")
    (tmp_path / "sample_caps.spice").write_text(text)
    caps, _ = model.capacitors(tmp_path)
    assert caps["cs"]["nom"] == pytest.approx(3 * 0.49992e-12, rel=1e-4)


def test_capacitor_without_plain_size_fails(tmp_path):
    text = (CASE / "ota.spice").read_text().replace("W=27.38 L=27.38 MF=1", "W={wc} L=27.38 MF=1")
    (tmp_path / "ota.spice").write_text(text)
    with pytest.raises(MeasurementError, match="plain W, L"):
        model.capacitors(tmp_path)


def test_plan_values_give_the_planned_shares():
    sections = {" ".join(title.split()[:3]): (rows, total) for title, _, _, rows, (_, total), _ in model.budget(PLAN)}
    noise, _ = sections["noise at 85"]
    # kT/C of 2 pF at the low cap corner, 0.89 x 2 pF, with the summing node's own capacitance
    assert noise[0][1] == pytest.approx(70.32e-6 * math.sqrt(2e-12 / (0.89 * 2e-12 + PLAN["cp"])), rel=1e-3)
    _, settle = sections["settling at ss_cold,"]
    assert 60e-9 < settle < 80e-9
    _, settle = sections["settling at tt,"]
    assert settle == pytest.approx(15e-9 + 6.908 * 5.225e-9, rel=1e-3)
    _, spur = sections["supply spur at"]
    assert spur == pytest.approx(-68.0)


def test_a_miss_is_reported():
    design = dict(model.DESIGN, other_noise=150e-6)
    lines, misses = model.table(model.budget(design))
    assert misses == ["noise at 85 C, MIM low"]
    assert any(line.rstrip().endswith("misses") for line in lines)


def test_command_reports_the_noise_miss():
    # the kT/C of Cs alone in track puts the budget at 153.7 uV, over the limit the testbench meets
    done = subprocess.run([sys.executable, "-m", "klaxon.budget", "--netlists", str(CASE / "ff_cold"),
                           "--hold", str(CASE / "ff_cold")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert done.stdout.count("meets") == 4 and done.stdout.count("misses") == 1
    assert "noise at 85 C" in done.stderr
    assert str(CASE / "ff_cold" / "sample_caps.spice") in done.stdout
    assert f"hold state from {CASE / 'ff_cold'}" in done.stdout


def test_command_without_the_hold_state_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "klaxon.budget", "--netlists", str(CASE / "ff_cold"),
                           "--hold", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and not done.stdout
    assert "hold_op.txt is missing" in done.stderr
    assert "Traceback" not in done.stderr


def predicted_and_simulated():
    track, _ = read_integrated(CASE / "ff_cold" / "noise_track.txt")
    hold, _ = read_integrated(CASE / "ff_cold" / "noise_hold.txt")
    caps, _ = model.capacitors(CASE / "ff_cold")
    title, _, _, rows, (_, predicted), _ = model.budget(model.DESIGN, caps, model.read_hold(CASE / "ff_cold"))[0]
    assert title.startswith("noise")
    return dict(rows), predicted, track, hold


def test_case_is_the_noise_testbench_at_ff_cold():
    # the committed noise testbench run at ff_cold and 85 C printed 149.29 uV (track 64.40, hold 134.69)
    _, _, track, hold = predicted_and_simulated()
    assert combine(track, hold) == pytest.approx(149.29e-6, rel=1e-4)


def test_budget_predicts_the_track_noise():
    rows, _, track, _ = predicted_and_simulated()
    assert rows["charge across Cs in track"] == pytest.approx(track, rel=0.10)


def test_budget_predicts_the_hold_noise():
    rows, _, _, hold = predicted_and_simulated()
    predicted = model.quadrature(*(value for name, value in rows.items() if name != "charge across Cs in track"))
    assert predicted == pytest.approx(hold, rel=0.10)


def test_budget_predicts_the_noise_testbench():
    # every factor comes from the loop testbench's run (operating point, single-device noise, loop gain),
    # none from the noise testbench
    rows, predicted, track, hold = predicted_and_simulated()
    assert {"OTA input pair", "OTA loads", "OTA second stage", "OTA sinks", "OTA Rz"} <= set(rows)
    assert predicted == pytest.approx(combine(track, hold), rel=0.10)


def test_output_load_read_from_the_netlist(tmp_path):
    # two 27 um output MIM units add 2 x 1.78 fF/um^2 x 27.055^2 um^2 = 2.606 pF at MIM low
    (tmp_path / "ota.spice").write_text(
        "* load test\n.subckt ota outp outn zp zn vss\n"
        "XC3 zp outp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1\n"
        "XC5 zn outn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1\n"
        "XC11 outp vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=2\n"
        "XC12 outn vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=2\n.ends\n")
    caps, _ = model.capacitors(tmp_path)
    load = 2 * 1.78e-15 * (27 + 0.055) ** 2
    assert caps["cout"]["low"] == pytest.approx(model.DESIGN["cload"] * model.mim_scale("low") + load, rel=1e-6)


def test_budget_follows_the_rz_term():
    # doubling Rz adds 2kT Rz gm6 / Cout again
    caps, _ = model.capacitors(CASE / "ff_cold")
    hold = model.read_hold(CASE / "ff_cold")
    base = model.budget(model.DESIGN, caps, hold)[0][4][1]
    more = model.budget(model.DESIGN, caps, dict(hold, r_zero=2 * hold["r_zero"]))[0][4][1]
    # the case's OTA has no output MIM of its own, so its load is the rest of the hold's
    cout = caps["cout"]["low"]
    assert cout == pytest.approx(model.DESIGN["cload"] * model.mim_scale("low"))
    assert more ** 2 - base ** 2 == pytest.approx(2 * model.BOLTZMANN * model.NOISE_KELVIN * hold["r_zero"]
                                                  * hold["gm_second"] / cout, rel=1e-6)


def test_loop_of_the_plan_values():
    # beta = 2 / (2 + 0.3) = 0.87 and the loop crosses over at 0.87 x 35.0 MHz = 30.5 MHz
    beta = model.feedback_factor(PLAN["cs"], PLAN["cp"])
    assert beta == pytest.approx(0.87, abs=0.001)
    assert beta * model.unity_gain_hz(PLAN["gm1"], PLAN["cc"]) == pytest.approx(30.5e6, rel=0.01)

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from klaxon import MeasurementError
from klaxon import budget as model
from klaxon.noise import combine, read_integrated

ROOT = Path(__file__).parents[1]

# the values of the plan's error budget, which the equations must reproduce
PLAN = dict(model.DESIGN, cc=3.0e-12, gm1=0.66e-3, r_flip=500.0, tail_tt=120e-6, tail_ss_cold=60e-6, r_sum=200.0,
            r_input=150.0, gamma=1.0, hold_bandwidth=1.0, gm3_gm1=0.0, gm8_gm6=0.0, rz_gm6=0.0, other_noise=40e-6)
CASE = ROOT / "tests" / "cases" / "budget"
CARDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "continuous"


def test_kt_over_c_of_2_pf_at_85_c():
    # 2 x 1.380649e-23 x 358.15 / 2 pF = 4.945e-9 V^2, so 70.3 uV rms
    assert model.sampled_charge(2e-12, 0, 358.15) == pytest.approx(70.32e-6, abs=0.05e-6)
    assert model.ota_second_stage(2e-12) == pytest.approx(70.32e-6, abs=0.05e-6)
    assert model.sampled_charge(2e-12, 2e-12) == pytest.approx(70.32e-6 * math.sqrt(2), abs=0.05e-6)


def test_flip_switch_noise_by_hand():
    # 2kT R wu with 500 ohm and 2 pi 30 MHz at 85 C: 9.889e-21 x 500 x 1.885e8 = 9.32e-10 V^2, so 30.5 uV
    assert model.flip_switches(500, 2 * math.pi * 30e6) == pytest.approx(30.53e-6, abs=0.05e-6)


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
    noise, total = sections["noise at 85"]
    assert [value * 1e6 for _, value in noise] == pytest.approx([81, 66, 0, 0, 67, 0, 0, 35, 40], abs=1)
    assert total * 1e6 == pytest.approx(135, abs=1)
    _, settle = sections["settling at ss_cold,"]
    assert 60e-9 < settle < 80e-9
    _, settle = sections["settling at tt,"]
    assert settle == pytest.approx(15e-9 + 6.908 * 5.225e-9, rel=1e-3)
    _, spur = sections["supply spur at"]
    assert spur == pytest.approx(-68.0)


def test_a_miss_is_reported():
    design = dict(model.DESIGN, other_noise=120e-6)
    lines, misses = model.table(model.budget(design))
    assert misses == ["noise at 85 C, MIM low"]
    assert any(line.rstrip().endswith("misses") for line in lines)


def test_command_reports_the_noise_miss():
    done = subprocess.run([sys.executable, "-m", "klaxon.budget", "--netlists", str(CASE / "ff_cold")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert done.stdout.count("meets") == 4 and done.stdout.count("misses") == 1
    assert "noise at 85 C" in done.stderr
    assert str(CASE / "ff_cold" / "sample_caps.spice") in done.stdout


def test_budget_predicts_the_noise_testbench():
    # the committed case is the noise testbench at ff_cold and 85 C on the schematic, which printed 151.5 uV
    track, _ = read_integrated(CASE / "ff_cold" / "noise_track.txt")
    hold, _ = read_integrated(CASE / "ff_cold" / "noise_hold.txt")
    simulated = combine(track, hold)
    assert simulated == pytest.approx(151.5e-6, rel=1e-3)
    caps, _ = model.capacitors(CASE / "ff_cold")
    title, _, _, rows, (_, predicted), _ = model.budget(model.DESIGN, caps)[0]
    assert title.startswith("noise")
    assert {"OTA input pair", "OTA loads", "OTA second stage", "OTA sinks", "OTA Rz"} <= {name for name, _ in rows}
    assert predicted == pytest.approx(simulated, rel=0.10)


def test_budget_follows_the_rz_term():
    # doubling Rz times gm6 adds the same kT/Cout power again, so the total must grow
    caps, _ = model.capacitors(CASE / "ff_cold")
    base = model.budget(model.DESIGN, caps)[0][4][1]
    more = model.budget(dict(model.DESIGN, rz_gm6=2 * model.DESIGN["rz_gm6"]), caps)[0][4][1]
    added = more ** 2 - base ** 2
    assert added == pytest.approx(2 * model.BOLTZMANN * model.NOISE_KELVIN * model.DESIGN["rz_gm6"]
                                  / (model.DESIGN["cout"] * model.mim_scale("low")), rel=1e-6)


def test_loop_of_the_plan_values():
    # beta = 2 / (2 + 0.3) = 0.87 and the loop crosses over at 0.87 x 35.0 MHz = 30.5 MHz
    beta = model.feedback_factor(PLAN["cs"], PLAN["cp"])
    assert beta == pytest.approx(0.87, abs=0.001)
    assert beta * model.unity_gain_hz(PLAN["gm1"], PLAN["cc"]) == pytest.approx(30.5e6, rel=0.01)

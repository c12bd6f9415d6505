import cmath
import math
import re
from pathlib import Path

import pytest

from coilpa import budget, model
from coilpa.wave import BadInput

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * 2.44e9
UNIT = 64e-15


def network(rx, trap=0.0):
    """Coils and match of equations (1) and (3) for rx, lossless unless a test adds the losses."""
    match = budget.Cm(rx, 100.0, OMEGA)
    return {"l_shunt": budget.L1(32, UNIT, OMEGA), "r_shunt": 0.0, "l_series": budget.L2(rx, 100.0, match),
            "r_series": 0.0, "c_trap": trap, "c_match": match}


def sides(plate, follow=0.0, charge=0.0):
    """Plate, follow and charge of the positive side, and the negative side half a period later."""
    found = {}
    for side, sign in (("p", 1), ("n", -1)):
        for name, value in (("plate", sign * plate), ("follow", follow), ("charge", sign * charge)):
            found[f"{name}_{side}_re"] = complex(value).real
            found[f"{name}_{side}_im"] = complex(value).imag
    return found


def values(**changes):
    base = {f"cunit_{side}{k}": UNIT for side in "pn" for k in range(32)}
    base.update(frequency=2.44e9, r_on_idle=0.0, c_top=0.0, c_plate=0.0, r_load=100.0, vdd_ref=1.8,
                i_driver=100e-6, i_gating_on=100e-6, i_gating_off=20e-6, i_lo=5e-3, **sides(-2j * 1.8 / math.pi),
                **network(32.0))
    base.update(changes)
    return base


def run(tmp_path, params, codes, vdd=1.8, name="params.txt"):
    path = tmp_path / name
    model.write_params(path, params)
    return model.evaluate(tmp_path / "run", path, codes, vdd)


# lossless limit

def test_lossless_amplitude_is_the_code_over_n(tmp_path):
    results = run(tmp_path, values(), [8, 16, 32])
    amplitudes = [result["amplitude"] for result in results]
    assert amplitudes[1] == pytest.approx(2 * amplitudes[0], rel=1e-6)
    assert amplitudes[2] == pytest.approx(4 * amplitudes[0], rel=1e-6)

    # a lossless tuned tank makes the top a current source n jwC V1, so rf is n (C / Cm) V1 on each side
    match = network(32.0)["c_match"]
    source = 2 * 1.8 / math.pi
    expected = abs(2 * 32 * UNIT / match * source * 100 / (100 + 2 / (1j * OMEGA * match)))
    assert amplitudes[2] == pytest.approx(expected, rel=1e-6)


def test_twice_the_supply_gives_twice_the_amplitude(tmp_path):
    low, high = (run(tmp_path, values(), [16], vdd=vdd, name=f"{vdd}.txt")[0] for vdd in (0.9, 1.8))
    assert high["amplitude"] == pytest.approx(2 * low["amplitude"], rel=1e-6)
    assert high["phase"] == pytest.approx(low["phase"], abs=1e-6)


def test_codes_above_32_saturate_and_code_0_is_silent(tmp_path):
    results = run(tmp_path, values(), [0, 32, 33, 63])
    assert results[0]["amplitude"] == 0
    assert results[0]["pout_dbm"] == -math.inf
    assert results[2]["amplitude"] == results[1]["amplitude"]
    assert results[3]["amplitude"] == results[1]["amplitude"]


# equation (6)

def test_output_power_follows_equation_6_with_switch_and_coil_losses(tmp_path):
    rx, r_on, quality = 32.0, 250.0, 10.0
    coils = network(rx)
    coils["r_shunt"] = OMEGA * coils["l_shunt"] / quality
    coils["r_series"] = OMEGA * coils["l_series"] / quality

    # a 50% square wave behind r_on into C is the plate V1 / (1 + jwCr) plus a share jwCr / (1 + jwCr) of the top
    x = 1j * OMEGA * UNIT * r_on
    plate = (2 * 1.8 / math.pi) * -1j / (1 + x)
    follow = x / (1 + x)
    params = values(r_on_idle=r_on, **sides(plate, follow), **coils)
    params["c_trap"] = 0.0
    results = run(tmp_path, params, [8, 32])

    g = 1 / r_on
    for result, n in zip(results, [8, 32]):
        a = budget.A(32, UNIT, g, coils["l_shunt"], coils["r_shunt"])
        b = budget.B(32, g, coils["l_shunt"], coils["r_shunt"], OMEGA)
        gamma = budget.gamma_th(n, 32, g, coils["l_shunt"], coils["r_shunt"], OMEGA)
        expected = budget.pout_square(rx, coils["r_series"], a, b, gamma, 1.8)
        assert result["pout_dbm"] == pytest.approx(budget.dbm(expected), abs=1e-4)


def test_a_slower_plate_lags_the_output(tmp_path):
    early = run(tmp_path, values(), [32], name="early.txt")[0]
    delay = 20e-12
    later = cmath.exp(-1j * OMEGA * delay) * (-2j * 1.8 / math.pi)
    late = run(tmp_path, values(**sides(later)), [32], name="late.txt")[0]
    assert early["phase"] - late["phase"] == pytest.approx(math.degrees(OMEGA * delay), abs=1e-4)
    assert late["amplitude"] == pytest.approx(early["amplitude"], rel=1e-9)


# supply current

def test_supply_current_counts_each_enabled_plate_and_cell(tmp_path):
    # with no share of the top in the charge, each enabled plate draws (C + c_plate) vdd a period
    zero, eight = run(tmp_path, values(c_plate=10e-15), [0, 8])
    assert zero["supply_current"] == pytest.approx(64 * 20e-6 + 5e-3, rel=1e-9)
    expected = 2 * 8 * ((UNIT + 10e-15) * 1.8 * 2.44e9 + 200e-6) + 2 * 24 * 20e-6 + 5e-3
    assert eight["supply_current"] == pytest.approx(expected, rel=1e-9)
    half = run(tmp_path, values(c_plate=10e-15), [8], vdd=0.9, name="half.txt")[0]
    assert half["supply_current"] == pytest.approx(expected / 2, rel=1e-9)


def test_supply_current_takes_the_top_share_of_the_charge(tmp_path):
    # lossless and tuned, the top node adds no admittance, so top = rf + In jwL2 with In = 32 jwC plate
    base = run(tmp_path, values(), [32], name="base.txt")[0]
    shared = run(tmp_path, values(**sides(-2j * 1.8 / math.pi, charge=1.0)), [32], name="shared.txt")[0]
    output = base["amplitude"] * cmath.exp(1j * math.radians(base["phase"] - 90))
    plate = -2j * 1.8 / math.pi
    top = output / 2 + 32j * OMEGA * UNIT * plate * 1j * OMEGA * network(32.0)["l_series"]
    difference = shared["supply_current"] - base["supply_current"]
    assert difference == pytest.approx(2.44e9 * 2 * 32 * UNIT * top.real, rel=1e-6)


def test_a_weaker_negative_side_lowers_the_output(tmp_path):
    # the differential output is the mean of the two sides' drives in the lossless limit
    weaker = values(**{**sides(-2j * 1.8 / math.pi), "plate_n_im": 0.5 * 2 * 1.8 / math.pi})
    base, changed = run(tmp_path, values(), [32], name="base.txt")[0], run(tmp_path, weaker, [32])[0]
    assert changed["amplitude"] == pytest.approx(0.75 * base["amplitude"], rel=1e-6)


def test_mismatched_units_move_the_output(tmp_path):
    params = values(cunit_p0=1.1 * UNIT)
    base, changed = run(tmp_path, values(), [1], name="base.txt")[0], run(tmp_path, params, [1])[0]
    assert changed["amplitude"] > base["amplitude"] * 1.02


# parameter file

def test_parameter_file_round_trip(tmp_path):
    model.write_params(tmp_path / "params.txt", values())
    assert model.read_params(tmp_path / "params.txt") == pytest.approx(values())


@pytest.mark.parametrize("change, message", [
    ({"nokit": 1.0}, "unknown"),
    ({"c_top": math.nan}, "finite"),
    ({"c_top": -1.0}, "negative"),
    ({"c_top": "30f"}, "finite"),
])
def test_write_params_refuses_bad_values(tmp_path, change, message):
    with pytest.raises(BadInput, match=message):
        model.write_params(tmp_path / "params.txt", values(**change))


def test_write_params_refuses_a_missing_name(tmp_path):
    params = values()
    del params["cunit_n31"]
    with pytest.raises(BadInput, match="missing"):
        model.write_params(tmp_path / "params.txt", params)


def good_text():
    return "".join(f"{name} {value!r}\n" for name, value in values(c_top=30e-15).items())


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + "nokit 1.0\n", "unknown parameter"),
    (lambda text: text.replace("c_top 3e-14\n", ""), "missing parameter c_top"),
    (lambda text: re.sub(r"^charge_n_im .*\n", "", text, flags=re.M), "missing parameter charge_n_im"),
    (lambda text: text.replace("c_top 3e-14", "c_top abc"), "expected a name and a number"),
    (lambda text: text.replace("c_top 3e-14", "c_top 30 fF"), "expected a name and a number"),
    (lambda text: text + "i_lo 1.0\n", "given twice"),
    (lambda text: text.replace("c_top 3e-14", "c_top -3e-14"), "must not be negative"),
    (lambda text: text.replace("r_load 100.0", "r_load 0.0"), "must be positive"),
])
def test_the_model_stops_on_a_bad_parameter_file(tmp_path, edit, message):
    path = tmp_path / "params.txt"
    path.write_text(edit(good_text()))
    with pytest.raises(BadInput, match="model evaluation failed") as error:
        model.evaluate(tmp_path / "run", path, [8], 1.8)
    assert message in (tmp_path / "run" / "model.log").read_text()
    assert "FATAL" in str(error.value)


def test_comments_and_blank_lines_are_read(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# corner tt\n\n" + good_text().replace("c_top 3e-14", "  c_top 3e-14   # extracted"))
    assert model.evaluate(tmp_path / "run", path, [8], 1.8)[0]["amplitude"] > 0


def test_read_params_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(BadInput, match="no such"):
        model.read_params(tmp_path / "none.txt")
    path = tmp_path / "params.txt"
    path.write_text(good_text().replace("c_top 3e-14", "c_top 3e"))
    with pytest.raises(BadInput, match="not a number"):
        model.read_params(path)


def test_default_parameters_run_without_a_file(tmp_path):
    results = model.evaluate(tmp_path, None, [16, 32], 1.8)
    assert 0 < results[0]["amplitude"] < results[1]["amplitude"]


# evaluation output

def test_parse_output_reads_each_code():
    text = "load 1e+02\ncode 8 amplitude 5e-01 phase 4.5e+01 supply_current 1.7e-02\ndone\n"
    assert model.parse_output(text, [8]) == (100.0, {8: [0.5, 45.0, 0.017]})


@pytest.mark.parametrize("text, message", [
    ("code 8 amplitude 5e-01 phase 4.5e+01 supply_current 1.7e-02\n", "did not finish"),
    ("code 8 amplitude 5e-01 phase 4.5e+01 supply_current 1.7e-02\ndone\n", "no load"),
    ("load ohm\ndone\n", "unparsed"),
    ("load 1e+02\ncode 8 amplitude 5e-01 phase 4.5e+01\ndone\n", "unparsed"),
    ("load 1e+02\ncode 8 amplitude nan phase 4.5e+01 supply_current 1.7e-02\ndone\n", "not finite"),
    ("load 1e+02\ncode 16 amplitude 5e-01 phase 4.5e+01 supply_current 1.7e-02\ndone\n", "no figures for code 8"),
])
def test_parse_output_refuses_garbled_output(text, message):
    with pytest.raises(BadInput, match=message):
        model.parse_output(text, [8])


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model.shutil, "which", lambda tool: None)
    with pytest.raises(BadInput, match="not installed"):
        model.evaluate(tmp_path, None, [8], 1.8)


def test_pout_dbm_of_a_known_amplitude():
    # 1 V peak across 100 ohm is 5 mW
    assert model.pout_dbm(1.0) == pytest.approx(10 * math.log10(5), abs=1e-12)
    assert model.pout_dbm(2.0) - model.pout_dbm(1.0) == pytest.approx(20 * math.log10(2), abs=1e-12)
    with pytest.raises(BadInput):
        model.pout_dbm(math.nan)


def test_design_defaults_are_the_typical_block_runs(tmp_path):
    defaults = model.evaluate(tmp_path / "defaults", None, [8, 16, 32], 1.8)
    typical = model.evaluate(tmp_path / "typical", CASES / "model_params_tt.txt", [8, 16, 32], 1.8)
    for default, measured in zip(defaults, typical):
        assert default["pout_dbm"] == pytest.approx(measured["pout_dbm"], abs=1e-4)
        assert default["phase"] == pytest.approx(measured["phase"], abs=1e-3)
        assert default["supply_current"] == pytest.approx(measured["supply_current"], rel=1e-4)

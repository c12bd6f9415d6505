import math
import re
from pathlib import Path

import numpy as np
import pytest

from coilpa import agree
from coilpa.wave import BadInput

CASES = Path(__file__).parent / "cases"
PERIOD = agree.PERIOD
OMEGA = 2 * math.pi / PERIOD


# worst error

def test_error_db_takes_the_largest_difference_in_either_order():
    model = {8: 1.0, 16: 7.0, 32: 12.0}
    assert agree.error_db(model, {8: 1.1, 16: 7.4, 32: 12.2}) == (pytest.approx(0.4), 16)
    assert agree.error_db(model, {8: 0.3, 16: 7.4, 32: 12.2}) == (pytest.approx(0.7), 8)
    assert agree.error_db(model, {8: 1.1, 16: 7.1, 32: 12.9}) == (pytest.approx(0.9), 32)
    assert agree.error_db({8: 1.1, 16: 7.1, 32: 12.9}, model) == (pytest.approx(0.9), 32)


@pytest.mark.parametrize("circuit", [{8: 1.0, 16: 7.0}, {8: 1.0, 16: 7.0, 32: math.nan}, {8: 1.0, 16: 7.0, 32: None}])
def test_error_db_refuses_missing_or_garbled_figures(circuit):
    with pytest.raises(BadInput):
        agree.error_db({8: 1.0, 16: 7.0, 32: 12.0}, circuit)


# plate describing function

def run_at(plate, follow, top, idle=None, cunit=67e-15, charge=0.0, still=150e-15):
    values = {"plate": plate + follow * top, "top": top, "charge": still + cunit * (charge * top).real}
    if idle is not None:
        # an idle plate behind r: P = -r jwC (P - V), so P = jwCr V / (1 + jwCr)
        x = 1j * OMEGA * cunit * idle
        values["idle_plate"] = x * top / (1 + x)
    return values


def test_describing_recovers_the_plate_its_share_of_the_top_and_the_charge():
    plate, follow, charge = 0.1 - 0.95j, 0.45 + 0.16j, -0.03 - 1.4j
    full = run_at(plate, follow, 0.84 + 0.06j, charge=charge)
    part = run_at(plate, follow, 0.22 - 0.05j, idle=150.0, charge=charge)
    result = agree.describing(full, part, 67e-15, 150e-15)
    assert result["plate"] == pytest.approx(plate, abs=1e-12)
    assert result["follow"] == pytest.approx(follow, abs=1e-12)
    assert result["charge"] == pytest.approx(charge, abs=1e-9)
    assert result["r_on_idle"] == pytest.approx(150.0, rel=1e-9)
    assert result["idle_reactance"] == pytest.approx(0.0, abs=1e-9)


def test_describing_refuses_alike_codes_and_a_run_without_idle_cells():
    plate, follow = 0.1 - 0.95j, 0.45 + 0.16j
    with pytest.raises(BadInput, match="alike"):
        agree.describing(run_at(plate, follow, 0.5), run_at(plate, follow, 0.5, idle=150.0), 67e-15, 150e-15)
    with pytest.raises(BadInput, match="no idle"):
        agree.describing(run_at(plate, follow, 0.8), run_at(plate, follow, 0.2), 67e-15, 150e-15)
    with pytest.raises(BadInput, match="in phase"):
        agree.describing(run_at(plate, follow, 0.8), run_at(plate, follow, 0.2, idle=150.0), 67e-15, 150e-15)


def test_enabled_impedance_of_a_square_wave_behind_r():
    # follow = jwCr / (1 + jwCr) is a plain resistor r
    x = 1j * OMEGA * 67e-15 * 300.0
    follow = x / (1 + x)
    params = {"follow_p_re": follow.real, "follow_p_im": follow.imag, "frequency": 1 / PERIOD, "cunit_p0": 67e-15}
    assert agree.enabled_impedance(params) == pytest.approx(300.0, abs=1e-9)


# large-signal resistance

def test_large_signal_resistance_of_a_linear_switch_and_a_saturating_one():
    time = np.linspace(0, PERIOD, 2001)
    current = 1e-3 * np.clip(np.sin(OMEGA * time), 0, None)
    assert agree.large_signal(time, 300 * current, current, 0, PERIOD) == pytest.approx(300, rel=1e-9)

    # a drop that grows as the square of the current weighs the peak: integral of i^3 over i^2
    drop = 300 * current * current / 1e-3
    expected = 300 * (4 / 3) / (math.pi / 2) * 1.0
    assert agree.large_signal(time, drop, current, 0, PERIOD) == pytest.approx(expected, rel=1e-4)
    with pytest.raises(BadInput, match="no current"):
        agree.large_signal(time, drop, 0 * current, 0, PERIOD)


def switch_table(time, plates, tops):
    table = {"time": time, "v(rf_p)": 0.5 * tops["p"], "v(rf_n)": 0.5 * tops["n"]}
    for side in "pn":
        table[f"v_top_{side}"] = tops[side]
        table[f"gate_p_{side}"] = table[f"gate_n_{side}"] = 1.8 * (np.sin(OMEGA * time) < 0)
        for k in agree.SWITCH_CELLS:
            table[f"v_plate_{side}{k}"] = plates[side]
            table[f"i_p_{side}{k}"] = 1e-3 * np.clip(np.sin(OMEGA * time), 0, None)
            table[f"i_n_{side}{k}"] = 1e-3 * np.clip(-np.sin(OMEGA * time), 0, None)
    return table


def test_switch_figures_of_each_side():
    time = np.linspace(0, 6 * PERIOD, 6 * 256 + 1)
    plates = {"p": 0.9 + 0.9 * np.cos(OMEGA * time - 1.2), "n": 0.9 + 0.6 * np.cos(OMEGA * time + 1.5)}
    tops = {"p": 0.8 * np.cos(OMEGA * time + 0.1), "n": 0.5 * np.cos(OMEGA * time - 2.9)}
    figures = agree.switch_figures(switch_table(time, plates, tops), 1.8, 32)
    assert figures["p"]["plate"] == pytest.approx(0.9 * np.exp(-1.2j), abs=1e-3)
    assert figures["n"]["plate"] == pytest.approx(0.6 * np.exp(1.5j), abs=1e-3)
    assert figures["n"]["top"] == pytest.approx(0.5 * np.exp(-2.9j), abs=1e-3)
    # a half sine of 1 mA peak each period carries 1 mA / (pi f)
    assert figures["p"]["charge"] == pytest.approx(1e-3 * PERIOD / math.pi, rel=1e-3)
    assert figures["p"]["pulse_width"] == pytest.approx(0.5, abs=0.01)
    assert "idle_plate" not in figures["p"] and "r_on_idle" not in figures

    idle = agree.switch_figures(switch_table(time, plates, tops), 1.8, 8)
    assert idle["n"]["idle_plate"] == pytest.approx(0.6 * np.exp(1.5j), abs=1e-3)


# capacitances

def caps_log(total, top, high, low, match, trap):
    slow = 2 * math.pi * agree.CAP_FREQUENCY
    return "\n".join([
        f"slow_high = {-slow * total:.10e}",
        f"slow_low = {-slow * total:.10e}",
        f"real(i(vtop_b)) = {-high.real:.10e}",
        f"imag(i(vtop_b)) = {-high.imag:.10e}",
        f"real(i(vtop_c)) = {-low.real:.10e}",
        f"imag(i(vtop_c)) = {-low.imag:.10e}",
        f"imag(i(vmatch)) = {-OMEGA * match / 4:.10e}",
        f"imag(i(vtrap)) = {-OMEGA * trap:.10e}",
        "",
    ])


def test_caps_figures_of_a_known_array():
    unit, top = 67e-15, 30e-15
    high = 32 / (230 + 1 / (1j * OMEGA * unit)) + 1j * OMEGA * top
    low = 32 / (145 + 1 / (1j * OMEGA * unit)) + 1j * OMEGA * top
    figures = agree.caps_figures(caps_log(32 * unit + top, top, high, low, 0.98e-12, 0.34e-12), top, "case")
    assert figures["cunit"] == pytest.approx(unit, rel=1e-9)
    assert figures["r_small_p"] == pytest.approx(230, rel=1e-6)
    assert figures["r_small_n"] == pytest.approx(145, rel=1e-6)
    assert figures["c_match"] == pytest.approx(0.98e-12, rel=1e-9)
    assert figures["c_trap"] == pytest.approx(0.34e-12, rel=1e-9)


def test_caps_figures_refuse_a_missing_or_garbled_line():
    high = 32 / (230 + 1 / (1j * OMEGA * 67e-15))
    text = caps_log(32 * 67e-15, 0, high, high, 1e-12, 0.3e-12)
    with pytest.raises(BadInput, match="imag\\(i\\(vtrap\\)\\)"):
        agree.caps_figures(text.replace("imag(i(vtrap))", "imag(i(vother))"), 0, "case")
    with pytest.raises(BadInput, match="unreadable"):
        agree.caps_figures(text.replace("slow_low = -", "slow_low = x"), 0, "case")


def test_top_parasitic_leaves_the_plates_out():
    lines = agree.probed.netlist_lines(CASES / "agree_array_caps.spice")
    # 2 fF to vss, 0.5 fF to a driver node and 1.5 aF to vdd count; 3.6 fF to a plate belongs to the unit
    assert agree.top_parasitic(lines) == pytest.approx(2.5015e-15, rel=1e-9)
    with pytest.raises(BadInput, match="array_side"):
        agree.top_parasitic([])


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2e-15", 2e-15), ("3p", 3e-12), ("0.5fF", 0.5e-15)])
def test_spice_number(text, value):
    assert agree.spice_number(text) == pytest.approx(value)


def test_spice_number_refuses_text():
    with pytest.raises(BadInput):
        agree.spice_number("cap")


def test_sigma_over_mean():
    assert agree.sigma_over_mean([1.0, 1.0, 1.0, 1.0]) == 0
    # sample standard deviation of 1 and 3 is sqrt(2), over a mean of 2
    assert agree.sigma_over_mean([1.0, 3.0]) == pytest.approx(math.sqrt(2) / 2)
    with pytest.raises(BadInput):
        agree.sigma_over_mean([1.0])
    with pytest.raises(BadInput):
        agree.sigma_over_mean([1.0, -1.0])


def test_mismatch_header_switches_the_kit_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = agree.mismatch_header(header)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text and ".option seed=1" in text
    header.write_text(".param MC_PR_SWITCH=0\n.option seed=1\n")
    with pytest.raises(BadInput, match="MC_MM_SWITCH"):
        agree.mismatch_header(header)


# pulse timing

def gate_waves(width, delay, periods=4, points=400):
    time = np.arange(periods * points + 1) * PERIOD / points
    phase = ((time - delay) / PERIOD) % 1
    on = phase < width
    return time, np.where(on, 0.0, 1.8), np.where(on, 0.0, 1.8)


def test_switch_pulse_and_delay_of_known_gates():
    time, gate_p, gate_n = gate_waves(0.4, 150e-12)
    table = {"time": time, "v(xarray.xcell0.gp)": gate_p, "v(xarray.xcell0.gn)": gate_n}
    widths = agree.switch_pulse(table, 1.8, PERIOD)
    assert np.mean(widths) == pytest.approx(0.4, abs=2 / 400)
    delay, spread = agree.phase_of(agree.periodic_crossings(time, gate_p, 0.9, False, PERIOD), "turn-ons")
    assert delay == pytest.approx(150e-12, abs=PERIOD / 400)
    assert spread < 1e-13


def pulse_table(growth=0.0, periods=6, points=400):
    time = np.arange(periods * points + 1) * PERIOD / points
    table = {"time": time}
    for cell, width, delay in ((0, 0.40, 200e-12), (1, 0.36, 2e-12)):
        on = ((time - delay) / PERIOD) % 1 < width
        table[f"v(xarray.xcell{cell}.gp)"] = np.where(on, 0.0, 1.8)
        table[f"v(xarray.xcell{cell}.gn)"] = np.where(on, 0.0, 1.8)
    for name in ("gp_pre_a", "gn_pre_a", "gp_pre_b", "gn_pre_b"):
        table[f"v({name})"] = (1 + growth * time / PERIOD) * 0.9 * (1 + np.sin(OMEGA * time))
    for name, current in (("vmon_lo", 2e-3), ("vmon_phase", 4e-3), ("vmon_on", 200e-6), ("vmon_off", 40e-6)):
        table[f"i({name})"] = current + 0 * time
    return table


def test_pulse_figures_of_each_side():
    figures = agree.pulse_figures(pulse_table(), 1.8)
    assert figures["pulse_width_a"] == pytest.approx(0.40, abs=2 / 400)
    assert figures["pulse_width_b"] == pytest.approx(0.36, abs=2 / 400)
    assert figures["plate_delay_a"] == pytest.approx(200e-12, abs=PERIOD / 400)
    assert figures["plate_delay_b"] == pytest.approx(2e-12, abs=PERIOD / 400)
    assert figures["i_lo"] == pytest.approx(6e-3)
    assert figures["i_gating_on"] == pytest.approx(100e-6)
    assert figures["i_gating_off"] == pytest.approx(20e-6)
    assert len(figures["gp_pre_b"]) == agree.REPLAY_POINTS


def test_pulse_figures_refuse_gating_outputs_that_still_grow():
    with pytest.raises(agree.measure.NotSteady, match="still moves"):
        agree.pulse_figures(pulse_table(growth=0.02), 1.8)


def test_switch_pulse_refuses_a_gate_that_never_turns_on():
    time = np.linspace(0, 4 * PERIOD, 1601)
    table = {"time": time, "v(xarray.xcell0.gp)": 1.8 + 0 * time, "v(xarray.xcell0.gn)": 0 * time}
    with pytest.raises(BadInput, match="fewer than two"):
        agree.switch_pulse(table, 1.8, PERIOD)


def test_last_period_and_its_change():
    time = np.linspace(0, 3 * PERIOD, 3001)
    growing = (time / PERIOD) * np.sin(OMEGA * time)
    samples, change = agree.last_period(time, growing, points=100)
    phase = np.arange(100) * PERIOD / 100
    assert samples == pytest.approx((2 + phase / PERIOD) * np.sin(OMEGA * phase), abs=1e-4)
    assert change == pytest.approx(1.0, abs=0.01)
    with pytest.raises(BadInput, match="two whole periods"):
        agree.last_period(time[time < 1.5 * PERIOD], growing[time < 1.5 * PERIOD])


def series_values(text, time):
    """Values at time of a replay expression: a mean, then amplitude*cos(omega*time) and amplitude*sin(...) terms."""
    words = text.replace("\n+", " ").split()
    total = np.full_like(time, float(words[0]))
    for word in words[1:]:
        match = re.fullmatch(r"([-+][\d.e+-]+)\*(cos|sin)\(([\d.e+-]+)\*time\)", word)
        assert match, word
        amplitude, kind, omega = float(match.group(1)), match.group(2), float(match.group(3))
        total += amplitude * (np.cos if kind == "cos" else np.sin)(omega * time)
    return total


def test_replay_of_a_sine_is_one_harmonic():
    phase = np.arange(200) * PERIOD / 200
    samples = 0.9 + 0.8 * np.sin(OMEGA * phase - 0.3)
    spectrum = agree.fourier(samples, 0.001)
    assert len(spectrum) == 2
    assert spectrum[0].real == pytest.approx(0.9)
    assert 2 * abs(spectrum[1]) == pytest.approx(0.8)
    later = np.linspace(0, 3 * PERIOD, 601)
    assert series_values(agree.replay(samples, 0.001), later) == pytest.approx(0.9 + 0.8 * np.sin(OMEGA * later - 0.3),
                                                                               abs=1e-5)


def test_replay_keeps_a_trapezoid_within_the_tolerance():
    phase = np.arange(200) * PERIOD / 200
    trapezoid = np.interp(phase, [0, 50e-12, 100e-12, 150e-12, 200e-12, PERIOD], [0, 0, 1.8, 1.8, 0, 0])
    loose, tight = agree.fourier(trapezoid, 0.05), agree.fourier(trapezoid, 0.01)
    assert len(loose) < len(tight) < 100
    values = series_values(agree.replay(trapezoid, 0.01), phase + 2 * PERIOD)
    assert np.max(np.abs(values - trapezoid)) <= 0.01
    assert agree.crossings(phase, values, 0.9, True)[0] == pytest.approx(75e-12, abs=1e-12)


def test_replay_fails_on_a_broken_waveform():
    samples = np.sin(OMEGA * np.arange(200) * PERIOD / 200)
    samples[50] = np.nan
    with pytest.raises(BadInput, match="harmonic"):
        agree.fourier(samples, 0.01)


def test_hold_figures_split_driver_and_switch_current():
    time = np.linspace(0, 3 * PERIOD, 301)
    table = {"time": time, "i(vmon)": 32 * (1e-4 + 1e-13 * 2.44e9) + 0 * time, "i_pmos": 32 * 1e-13 * 2.44e9 + 0 * time}
    figures = agree.hold_figures(table)
    assert figures["i_driver"] == pytest.approx(1e-4, rel=1e-9)
    assert figures["plate_charge"] == pytest.approx(1e-13, rel=1e-9)
    table["i_pmos"] = 2 * table["i(vmon)"]
    with pytest.raises(BadInput):
        agree.hold_figures(table)


# whole circuit

def write_circuit(path, amplitudes, periods=36, points=512, garble=False):
    time = np.arange(periods * points + 1) * PERIOD / points
    amplitude = np.select([time <= 20 * PERIOD, time <= 28 * PERIOD], amplitudes[:2], amplitudes[2])
    output = amplitude * np.sin(OMEGA * time)
    current = -(0.05 + 0 * time)
    lines = ["time v(rf_p) v(rf_n) i(vsup)"]
    lines += [f"{t:.12e} {v / 2:.12e} {-v / 2:.12e} {i:.12e}" for t, v, i in zip(time, output, current)]
    if garble:
        lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def test_code_windows_of_a_known_output(tmp_path):
    write_circuit(tmp_path / "circuit.txt", [2.0, 1.0, 0.5])
    found = agree.code_windows(tmp_path / "circuit.txt")
    # 2 V peak across 100 ohm is 20 mW
    assert found[32]["pout_dbm"] == pytest.approx(10 * math.log10(20), abs=1e-3)
    assert found[16]["pout_dbm"] == pytest.approx(10 * math.log10(5), abs=1e-3)
    assert found[8]["pout_dbm"] == pytest.approx(10 * math.log10(1.25), abs=1e-3)
    assert found[32]["phase"] == pytest.approx(0.0, abs=0.5)
    assert found[16]["settle_db"] == pytest.approx(0.0, abs=1e-3)
    assert found[8]["supply_current"] == pytest.approx(0.05)


def test_code_windows_show_an_unsettled_window(tmp_path):
    # code 16's last window holds 1 V, the window before it half 1 V and half 2 V
    write_circuit(tmp_path / "circuit.txt", [2.0, 1.0, 0.5])
    found = agree.code_windows(tmp_path / "circuit.txt", segments=[(16, 21.5)], window=3)
    assert found[16]["settle_db"] > 1.0


def test_code_windows_refuse_a_short_or_garbled_run(tmp_path):
    write_circuit(tmp_path / "circuit.txt", [2.0, 1.0, 0.5], periods=30)
    with pytest.raises(BadInput, match="needs 36"):
        agree.code_windows(tmp_path / "circuit.txt")
    write_circuit(tmp_path / "circuit.txt", [2.0, 1.0, 0.5], garble=True)
    with pytest.raises(BadInput, match="not a number"):
        agree.code_windows(tmp_path / "circuit.txt")
    with pytest.raises(BadInput, match="no such"):
        agree.code_windows(tmp_path / "none.txt")


def test_phase_degrees_against_the_lo():
    # the lo rises through its mean at t = 0, a sine; a cosine leads it by 90 degrees
    assert agree.phase_degrees(-1j) == pytest.approx(0.0)
    assert agree.phase_degrees(1.0) == pytest.approx(90.0)
    assert agree.phase_degrees(1j) == pytest.approx(-180.0)


# logs and design values

def test_top_parameters_of_the_design(tmp_path):
    assert agree.top_parameters() == (44.0, pytest.approx(51.2e-15))
    path = tmp_path / "coilpa.spice"
    path.write_text(".subckt coilpa a b vdd vss rx=32\n.ends\n")
    with pytest.raises(BadInput, match="rx and cunit"):
        agree.top_parameters(path)


def test_shunt_scale_of_the_design(tmp_path):
    assert agree.shunt_scale() == pytest.approx(1.7)
    path = tmp_path / "output_network.spice"
    path.write_text(".subckt output_network a b c d vss rx=36 cunit=64f\n.ends\n")
    with pytest.raises(BadInput, match="l1_scale"):
        agree.shunt_scale(path)
    path.write_text(".subckt output_network a b c d vss rx=36 cunit=64f l1_scale=-2\n.ends\n")
    with pytest.raises(BadInput, match="not positive"):
        agree.shunt_scale(path)
    path.write_text("* no network here\n")
    with pytest.raises(BadInput, match="no subcircuit"):
        agree.shunt_scale(path)


def test_network_values_scale_the_shunt_coil_alone():
    plain, scaled = agree.network_values(40.0, 51.2e-15), agree.network_values(40.0, 51.2e-15, 1.7)
    assert scaled["l_shunt"] == pytest.approx(1.7 * plain["l_shunt"])
    assert scaled["r_shunt"] == pytest.approx(1.7 * plain["r_shunt"])
    assert scaled["l_series"] == plain["l_series"] and scaled["c_trap_design"] == plain["c_trap_design"]


def test_network_values_follow_equations_1_and_3():
    values = agree.network_values(32.0, 64e-15)
    assert values["l_shunt"] == pytest.approx(1 / (32 * 64e-15 * OMEGA**2))
    assert values["l_series"] == pytest.approx(8 / 9 * 32 * 100 * values["c_match_design"] / 2)
    assert 1 / (9 * OMEGA**2 * values["l_series"]) == pytest.approx(values["c_trap_design"])


def test_mismatch_header_of_a_sample_is_kept(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.option seed=3\n")
    assert agree.mismatch_header(header) == header.read_text()
    header.write_text(".param MC_MM_SWITCH=1\n")
    with pytest.raises(BadInput):
        agree.mismatch_header(header)

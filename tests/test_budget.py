import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from coilpa import budget

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIRST_CUT = CASES / "budget_first_cut.toml"
PAPER = CASES / "budget_paper.toml"
TRAP = CASES / "budget_trap.toml"
STAGE = CASES / "budget_stage.toml"


def run(path):
    return subprocess.run(
        [sys.executable, "-m", "coilpa.budget", str(path)], cwd=ROOT, capture_output=True, text=True
    )


def tuned(r_on=250.0, Q=10.0, rx=22.0, N=32, C=100e-15, f=2.44e9, RL=100.0):
    omega = 2 * math.pi * f
    coil = budget.L1(N, C, omega)
    match = budget.Cm(rx, RL, omega)
    return budget.Network(
        N=N,
        omega=omega,
        C=C,
        r_on=r_on,
        L1=coil,
        R1=budget.R1(coil, omega, Q),
        L2=budget.L2(rx, RL, match),
        R2=budget.R2(rx, RL, Q),
        Cm=match,
        RL=RL,
    )


# published and first-cut values

def test_paper_section_4_case():
    omega = 2 * math.pi * 5.9e9
    g = 1 / ((7.75 + 7.80) / 2)
    coil = budget.L1(64, 300e-15, omega)
    loss = budget.R1(coil, omega, 10)
    assert coil == pytest.approx(0.038e-9, abs=0.5e-12)
    A = budget.A(64, 300e-15, g, coil, loss)
    B = budget.B(64, g, coil, loss, omega)
    assert budget.rx_opt(100, 10, A, B) == pytest.approx(10.1, abs=0.05)


def test_paper_case_command_line():
    result = run(PAPER)
    assert result.returncode == 0, result.stderr
    assert "L1 = 0.0379 nH" in result.stdout
    assert "rx,opt = 10.10 ohm" in result.stdout


def test_first_cut_network_values():
    network = tuned()
    assert network.L1 == pytest.approx(1.33e-9, rel=0.005, abs=0)
    assert network.R1 == pytest.approx(2.04, rel=0.005)
    assert network.Cm == pytest.approx(1.47e-12, rel=0.005, abs=0)
    assert network.L2 == pytest.approx(1.62e-9, rel=0.005, abs=0)
    impedance, _ = network.thevenin(32)
    assert budget.rx_opt(100, 10, impedance.real, impedance.imag) == pytest.approx(48, abs=0.5)


def test_series_loss_equation_7_matches_coil_q():
    network = tuned(rx=15.0, Q=8.0)
    assert network.R2 == pytest.approx(network.omega * network.L2 / 8.0, rel=1e-12, abs=0)


def test_match_transforms_half_load_to_rx():
    for rx in (4.0, 22.0, 49.0):
        omega = 2 * math.pi * 2.44e9
        match = budget.Cm(rx, 100, omega)
        impedance = 1j * omega * budget.L2(rx, 100, match) + 1 / (1j * omega * match + 2 / 100)
        assert impedance.real == pytest.approx(rx, rel=1e-12, abs=0)
        assert impedance.imag == pytest.approx(0, abs=1e-9)


# closed forms against the half-circuit

@pytest.mark.parametrize("n", [32, 16, 5])
@pytest.mark.parametrize("r_on", [250.0, 40.0])
def test_thevenin_matches_equation_4(n, r_on):
    network = tuned(r_on=r_on)
    g = 1 / r_on
    impedance, gain = network.thevenin(n)
    assert impedance.real == pytest.approx(budget.A(32, network.C, g, network.L1, network.R1), rel=1e-12, abs=0)
    assert impedance.imag == pytest.approx(budget.B(32, g, network.L1, network.R1, network.omega), rel=1e-12, abs=0)
    assert gain == pytest.approx(budget.gamma_th(n, 32, g, network.L1, network.R1, network.omega), rel=1e-12, abs=0)


@pytest.mark.parametrize("n", [32, 16, 1])
@pytest.mark.parametrize("r_on,Q,rx", [(250.0, 10.0, 22.0), (120.0, 6.0, 40.0)])
def test_square_wave_fundamental_matches_equation_6(n, r_on, Q, rx):
    network = tuned(r_on=r_on, Q=Q, rx=rx)
    side = budget.solve(network, n, 1.8, 0.5, count=5)
    g = 1 / r_on
    A = budget.A(32, network.C, g, network.L1, network.R1)
    B = budget.B(32, g, network.L1, network.R1, network.omega)
    gamma = budget.gamma_th(n, 32, g, network.L1, network.R1, network.omega)
    expected = budget.pout_square(rx, network.R2, A, B, gamma, 1.8)
    assert 2 * side["load"][0] == pytest.approx(expected, rel=1e-12, abs=0)


def test_ideal_switches_and_coils_give_known_power():
    # lossless limit: the top node swings n omega C rx times the source
    network = tuned(r_on=1e-6, Q=1e12)
    omega_nc = network.omega * 32 * network.C
    full = 2 * budget.solve(network, 32, 1.8, 0.5, count=1)["load"][0]
    assert full == pytest.approx(4 / math.pi**2 * 1.8**2 * 22 * omega_nc**2, rel=1e-6)
    half = 2 * budget.solve(network, 16, 1.8, 0.5, count=1)["load"][0]
    assert half == pytest.approx(full / 4, rel=1e-6)
    short = 2 * budget.solve(network, 32, 1.8, 0.36, count=1)["load"][0]
    assert short == pytest.approx(full * math.sin(0.36 * math.pi) ** 2, rel=1e-6)


# harmonics

def test_pulse_source_amplitudes():
    k, source = budget.pulse_harmonics(1.8, 0.5, 4)
    assert list(k) == [1, 2, 3, 4]
    assert abs(source[0]) == pytest.approx(2 * 1.8 / math.pi, rel=1e-12, abs=0)
    assert abs(source[2]) / abs(source[0]) == pytest.approx(1 / 3, rel=1e-12, abs=0)
    assert abs(source[1]) < 1e-15
    _, source = budget.pulse_harmonics(1.8, 0.25, 2)
    assert abs(source[1]) == pytest.approx(1.8 / math.pi, rel=1e-12, abs=0)
    # a pulse centred on d T / 2 has a cosine fundamental of phase -pi d
    assert np.angle(source[0]) == pytest.approx(-0.25 * math.pi, rel=1e-12, abs=0)


def load_transfer(network, k):
    """rf voltage over source voltage of the differential half-circuit, all cells active."""
    omega = k * network.omega
    array = (network.r_on + 1 / (1j * omega * network.C)) / network.N
    shunt = network.R1 + 1j * omega * network.L1
    end = 1 / (1j * omega * network.Cm + 2 / network.RL)
    series = network.R2 + 1j * omega * network.L2 + end
    parallel = shunt * series / (shunt + series)
    return parallel / (array + parallel) * end / series


@pytest.mark.parametrize("rx", [22.0, 8.0])
def test_square_wave_hd3_is_textbook_ratio_through_network(rx):
    network = tuned(rx=rx)
    side = budget.solve(network, 32, 1.8, 0.5, count=3)
    hd3 = 10 * math.log10(side["load"][2] / side["load"][0])
    filtering = 20 * math.log10(abs(load_transfer(network, 3)) / abs(load_transfer(network, 1)))
    assert hd3 == pytest.approx(20 * math.log10(1 / 3) + filtering, abs=1e-9)
    assert -40 < hd3 < -15


def test_one_third_pulse_nulls_third_harmonic():
    network = tuned()
    side = budget.solve(network, 32, 1.8, 1 / 3, count=9)
    assert side["load"][2] < 1e-25 * side["load"][0]
    assert side["load"][4] > 1e-6 * side["load"][0]
    wider = budget.solve(network, 32, 1.8, 0.36, count=3)
    assert wider["load"][2] > 1e-5 * wider["load"][0]


def test_even_harmonics_circulate_without_load():
    network = tuned()
    side = budget.solve(network, 32, 1.8, 0.36, count=6)
    assert np.all(side["load"][1::2] == 0)
    assert np.all(side["load"][0::2] > 0)

    # second harmonic through the array into L1 parallel with L2 and Cm alone
    omega = 2 * network.omega
    _, source = budget.pulse_harmonics(1.8, 0.36, 2)
    array = (network.r_on + 1 / (1j * omega * network.C)) / network.N
    shunt = network.R1 + 1j * omega * network.L1
    common = network.R2 + 1j * omega * network.L2 + 1 / (1j * omega * network.Cm)
    current = source[1] / (array + shunt * common / (shunt + common))
    loss = 0.5 * network.r_on / network.N * abs(current) ** 2
    assert side["r_on"][1] == pytest.approx(loss, rel=1e-12, abs=0)

    square = budget.solve(network, 32, 1.8, 0.5, count=6)
    assert np.sum(square["r_on"][1::2]) < 1e-25


@pytest.mark.parametrize("n", [32, 16, 3, 0])
@pytest.mark.parametrize("d", [0.36, 0.5])
@pytest.mark.parametrize("C", [100e-15, 86.6e-15, 114.5e-15])
def test_power_balance(n, d, C):
    network = tuned()
    network.C = C
    side = budget.solve(network, n, 1.8, d)
    lost = side["load"] + side["r_on"] + side["R1"] + side["R2"]
    assert np.allclose(side["source"], lost, rtol=1e-9, atol=1e-18)
    assert np.sum(side["source"]) == pytest.approx(np.sum(lost), rel=1e-12, abs=1e-18)


def test_harmonic_count_converges():
    # with idle cells the charge shared between cells has a slow 1/k^2 tail
    network = tuned()
    supply = np.sum(budget.solve(network, 16, 1.8, 0.36)["source"])
    longer = np.sum(budget.solve(network, 16, 1.8, 0.36, count=2 * budget.HARMONICS)["source"])
    shorter = np.sum(budget.solve(network, 16, 1.8, 0.36, count=20)["source"])
    assert supply == pytest.approx(longer, rel=1e-3)
    assert shorter < 0.98 * supply


def test_active_cells_out_of_range_fail():
    with pytest.raises(budget.BudgetError):
        budget.solve(tuned(), 33, 1.8, 0.36)
    with pytest.raises(budget.BudgetError):
        budget.solve(tuned(), -1, 1.8, 0.36)


# kit capacitor corners

def test_mim_corners_move_a_unit_by_kit_terms():
    assert budget.mim_at_corner(100e-15, "nom") == pytest.approx(100e-15, rel=1e-12, abs=0)
    assert budget.mim_at_corner(100e-15, "high") == pytest.approx(114.52e-15, rel=1e-3, abs=0)
    assert budget.mim_at_corner(100e-15, "low") == pytest.approx(86.62e-15, rel=1e-3, abs=0)
    # four large squares move less, since the edge term counts for less
    assert budget.mim_at_corner(1.4717e-12, "high", 4) == pytest.approx(1.6640e-12, rel=1e-3, abs=0)
    assert budget.mim_at_corner(1.4717e-12, "low", 4) == pytest.approx(1.2916e-12, rel=1e-3, abs=0)


def test_corner_keeps_coils_and_moves_capacitors():
    design, _, corners = budget.read_input(FIRST_CUT)
    typical = budget.corner_network(design, corners["tt"])
    fast = budget.corner_network(design, corners["ff_cold"])
    assert fast.L1 == typical.L1 and fast.L2 == typical.L2 and fast.R2 == typical.R2
    assert fast.C == pytest.approx(86.6e-15, abs=0)
    assert fast.Cm == pytest.approx(budget.mim_at_corner(typical.Cm, "low", 4), rel=1e-12, abs=0)
    assert fast.r_on == pytest.approx(175.0)


# supply table

def test_fixed_supply_terms():
    design, _, corners = budget.read_input(FIRST_CUT)
    corner = dict(corners["tt"], idle_energy=10e-15)
    full = budget.code_budget(design, corner, 32)
    half = budget.code_budget(design, corner, 16)
    assert full["drivers"] == pytest.approx(15e-3, rel=1e-3)
    assert half["drivers"] == pytest.approx(7.5e-3, rel=1e-3)
    assert full["idle"] == 0
    assert half["idle"] == pytest.approx(32 * 10e-15 * 2.44e9, rel=1e-12, abs=0)
    assert full["lo"] == pytest.approx(10e-3, rel=1e-3)
    assert full["parasitics"] == pytest.approx(64 * 5e-15 * 1.8**2 * 2.44e9, rel=1e-12, abs=0)
    parts = full["array"] + full["drivers"] + full["idle"] + full["lo"] + full["parasitics"]
    assert full["total"] == pytest.approx(parts, rel=1e-12, abs=0)
    assert full["efficiency"] == pytest.approx(full["pout"] / full["total"], rel=1e-12, abs=0)


def test_first_cut_budget_at_tt():
    design, _, corners = budget.read_input(FIRST_CUT)
    full = budget.code_budget(design, corners["tt"], 32)
    half = budget.code_budget(design, corners["tt"], 16)
    assert budget.dbm(full["pout"]) == pytest.approx(13.3, abs=0.1)
    assert budget.dbm(full["pout"]) - budget.dbm(half["pout"]) == pytest.approx(6.02, abs=0.01)
    assert full["array"] == pytest.approx(62e-3, rel=0.02)
    assert full["total"] == pytest.approx(90e-3, rel=0.02)
    assert full["efficiency"] == pytest.approx(0.24, abs=0.005)
    lost = full["pout"] + full["harmonics"] + full["r_on"] + full["R1"] + full["R2"]
    assert full["array"] == pytest.approx(lost, rel=1e-12, abs=0)
    assert 0 < full["even"] < full["r_on"] + full["R1"] + full["R2"]


def test_budget_hd3_is_third_over_first():
    design, _, corners = budget.read_input(FIRST_CUT)
    network = budget.corner_network(design, corners["ff_cold"])
    side = budget.solve(network, 32, 1.98, 0.36, count=3)
    full = budget.code_budget(design, corners["ff_cold"], 32)
    assert full["hd3"] == pytest.approx(10 * math.log10(side["load"][2] / side["load"][0]), abs=1e-9)
    assert -35 < full["hd3"] < -25


def test_first_cut_command_line():
    result = run(FIRST_CUT)
    assert result.returncode == 0, result.stderr
    for name in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        assert f"corner {name}:" in result.stdout
    assert "L1 = 1.3296 nH" in result.stdout
    assert "step from code 16 to code 32 = 6.02 dB" in result.stdout


# trap

def trapped(r_on=200.0, rx=36.0, C=64e-15):
    network = tuned(r_on=r_on, rx=rx, C=C)
    network.L2, network.R2, network.C3 = budget.trap(network.L2, network.omega, 10.0)
    return network


def test_trap_blocks_the_third_harmonic():
    network = trapped()
    third = budget.branch_impedance(3 * network.omega, network.L2, network.R2, network.C3)
    reactance = 3 * network.omega * network.L2
    # the coil's Q at 3 f0 is three times its Q of 10 at f0
    assert abs(third) == pytest.approx(30 * reactance, rel=0.01)
    assert abs(third) == pytest.approx(reactance * reactance / network.R2, rel=0.01)
    plain = budget.branch_impedance(3 * network.omega, network.L2, network.R2)
    assert abs(third) > 25 * abs(plain)


def test_trap_keeps_equation_3_reactance_at_the_carrier():
    match = budget.Cm(36.0, 100, 2 * math.pi * 2.44e9)
    full = budget.L2(36.0, 100, match)
    network = trapped()
    assert network.L2 == pytest.approx(8 / 9 * full, rel=1e-12, abs=0)
    carrier = budget.branch_impedance(network.omega, network.L2, network.R2, network.C3)
    assert carrier.imag == pytest.approx(network.omega * full, rel=0.01)
    assert network.series_quality() == pytest.approx(8.89, abs=0.02)
    assert tuned(rx=36.0).series_quality() == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("n", [32, 16, 3])
@pytest.mark.parametrize("d", [0.42, 0.5])
def test_power_balance_with_trap(n, d):
    network = trapped()
    side = budget.solve(network, n, 1.8, d)
    lost = side["load"] + side["r_on"] + side["R1"] + side["R2"]
    assert np.allclose(side["source"], lost, rtol=1e-9, atol=1e-18)


def test_trap_lowers_hd3_of_the_square_wave():
    plain = budget.solve(tuned(r_on=200.0, rx=36.0, C=64e-15), 32, 1.8, 0.5, count=3)
    trapped_side = budget.solve(trapped(), 32, 1.8, 0.5, count=3)
    hd3 = [10 * math.log10(side["load"][2] / side["load"][0]) for side in (plain, trapped_side)]
    assert hd3[1] < hd3[0] - 20
    assert trapped_side["load"][0] == pytest.approx(plain["load"][0], rel=0.05)


def test_trap_capacitor_moves_with_the_mim_corner():
    design, drive, corners = budget.read_input(TRAP)
    typical = budget.corner_network(design, corners["tt"], 150.0)
    slow = budget.corner_network(design, corners["ss_hot"], 150.0)
    assert slow.L2 == typical.L2
    assert slow.C3 == pytest.approx(budget.mim_at_corner(typical.C3, "high"), rel=1e-12, abs=0)
    assert slow.C3 > 1.1 * typical.C3


# large-signal switches

def quadratic_switch(r0=150.0, a=3e4, top=1.6, points=4001):
    drop = np.linspace(0, top, points)
    current = (-r0 + np.sqrt(r0**2 + 4 * a * drop)) / (2 * a)
    return budget.Switch(drop, current)


def test_large_signal_resistance_of_a_known_curve():
    # for v = r0 i + a i^2 a half sine of peak p sees r0 + a p 8 / (3 pi)
    switch = quadratic_switch()
    for peak in (0.5e-3, 2e-3):
        assert switch.large_signal(peak) == pytest.approx(150 + 3e4 * peak * 8 / (3 * math.pi), rel=1e-3)
    assert switch.small_signal() == pytest.approx(150, rel=0.01)
    linear = budget.Switch(np.array([0.0, 0.5, 1.0]), np.array([0.0, 2e-3, 4e-3]))
    assert linear.large_signal(3e-3) == pytest.approx(250, rel=1e-9)


def test_large_signal_resistance_scales_with_width():
    switch = quadratic_switch()
    assert switch.large_signal(2e-3, scale=2) == pytest.approx(switch.large_signal(1e-3) / 2, rel=1e-9)
    assert switch.small_signal(scale=2) == pytest.approx(switch.small_signal() / 2, rel=1e-12)


def test_switch_beyond_its_table_fails():
    with pytest.raises(budget.Saturated):
        quadratic_switch(top=0.2).large_signal(5e-3)


def test_peak_current_of_the_tank():
    network = trapped()
    peak_p, peak_n = budget.peak_currents(network, 32, 1.8, 0.5, 116e-12)
    assert peak_p == pytest.approx(peak_n, rel=1e-3)
    k, source = budget.pulse_harmonics(1.8, 0.5, 1)
    fundamental = abs(budget._currents(network, 32, source, k)["active"][0])
    assert peak_p == pytest.approx(fundamental, rel=0.1)
    low_p, low_n = budget.peak_currents(network, 32, 0.9, 0.5, 116e-12)
    assert (low_p, low_n) == pytest.approx((peak_p / 2, peak_n / 2), rel=1e-9)


def test_switch_state_is_a_fixed_point():
    design, drive, corners = budget.read_input(TRAP)
    network, state = budget.switch_state(design, corners["tt"], 32, drive)
    switch = corners["tt"]["pmos"]
    assert state["r_on_p"] == pytest.approx(switch.large_signal(state["peak_p"]), rel=1e-3)
    assert network.r_on == pytest.approx((state["r_on_p"] + state["r_on_n"]) / 2, rel=1e-12)
    assert state["r_on_p"] > state["small_p"]
    peak_p, _ = budget.peak_currents(network, 32, 1.8, 0.5, drive["edge"])
    assert peak_p == pytest.approx(state["peak_p"], rel=1e-3)


# drive and the joint rows

def test_drive_energy_scales_with_width_and_edge():
    design, drive, corners = budget.read_input(TRAP)
    tt = corners["tt"]
    energy, loss = budget.drive_terms(tt, drive, budget.Sizing(scale=1.0, edge=116e-12))
    assert energy == pytest.approx(108.5e-15 * 23.3 / 14.8, rel=1e-12)
    assert loss == pytest.approx(0.6, rel=1e-12)
    doubled, _ = budget.drive_terms(tt, drive, budget.Sizing(scale=2.0, edge=116e-12))
    assert doubled == pytest.approx(2 * energy, rel=1e-12)
    fast, loss = budget.drive_terms(tt, drive, budget.Sizing(scale=1.0, edge=58e-12))
    assert fast == pytest.approx(energy * 2**0.6, rel=1e-12)
    assert loss == pytest.approx(0.3, rel=1e-12)
    assert budget.drive_terms(tt, None, budget.Sizing(scale=2.0)) == (108.5e-15, 0.0)


def test_worse_margin_in_both_orders():
    assert budget.worse_margin(81e-3, 0.30) == pytest.approx(0.1, rel=1e-9)
    assert budget.worse_margin(45e-3, 0.22) == pytest.approx(0.1, rel=1e-9)
    assert budget.worse_margin(99e-3, 0.30) < 0
    assert budget.worse_margin(45e-3, 0.18) < 0


def test_efficiency_peak_fraction():
    design, drive, corners = budget.read_input(TRAP)
    analysis = budget.peak_analysis(design, corners["tt"], drive)
    assert analysis["fraction"] == pytest.approx(math.sqrt(analysis["p"] / (1 + analysis["p"])), rel=1e-12)
    assert analysis["rx_opt"] > 50
    assert analysis["at_end"] and analysis["bench_end"]
    assert analysis["bench_error"] == pytest.approx(abs(49 - analysis["rx_opt"]) / analysis["rx_opt"], rel=1e-12)


def test_trap_case_command_line():
    result = run(TRAP)
    assert result.returncode == 0, result.stderr
    for text in ("with trap", "corner tt:", "corner ss_hot:", "rx_peak met", "rx_peak not required", "choice: PMOS"):
        assert text in result.stdout
    assert "series branch at 3 f0 = 1797 ohm (30 times 3 wc L2)" in result.stdout


# revision 3 stage

def test_on_time_replaces_the_line_width():
    design, drive, corners = budget.read_input(STAGE)
    corner = corners["ss_hot"]
    assert corner["on_time"] != corner["d"]
    line = {key: value for key, value in corner.items() if key != "on_time"}
    assert budget.pulse_width(line) == corner["d"]
    given = budget.code_budget(design, corner, 32, drive=drive)
    same = budget.code_budget(design, dict(line, d=corner["on_time"]), 32, drive=drive)
    assert given["pout"] == pytest.approx(same["pout"], rel=1e-12)
    assert given["peak_p"] == pytest.approx(same["peak_p"], rel=1e-12)
    wider = budget.code_budget(design, line, 32, drive=drive)
    assert wider["pout"] > given["pout"]


@pytest.mark.parametrize("width,legal", [(2.9, True), (3.1, False), (4.08, False), (4.9, False), (5.2, True)])
def test_finger_width_outside_the_failing_bin(width, legal):
    _, drive, _ = budget.read_input(STAGE)
    scale = width / 2.04
    assert budget.finger_width(drive, scale) == pytest.approx(width, rel=1e-12)
    assert budget.finger_legal(drive, scale) is legal


def test_search_keeps_its_hard_constraints():
    design, drive, corners = budget.read_input(STAGE)
    points, best, met = budget.stage_search(design, drive, corners)
    binned = [point for point in points if not point["finger_legal"]]
    assert binned and all(point["reason"] == "NMOS finger in the failing bin" for point in binned)
    assert {point["scale"] for point in binned} == {1.5}
    for point in (best, met):
        assert point is not None and point["legal"] and point["finger_legal"]
        assert point["rx"] <= 40 and point["margin"] >= 0
    assert met["error"] <= budget.PEAK_LIMIT
    assert any(point["reason"] is None and point["rx"] == 44 and not point["legal"] for point in points)


def test_ff_cold_hd3_rises_toward_half_the_load():
    design, drive, corners = budget.read_input(STAGE)
    assert corners["ff_cold"]["cap"] == "low"
    hd3 = [budget.code_budget(budget.with_design(design, rx=rx), corners["ff_cold"], 32, drive=drive)["hd3"]
           for rx in range(30, 49, 2)]
    assert all(later > earlier for earlier, later in zip(hd3, hd3[1:]))
    assert hd3[-1] - hd3[0] > 6


@pytest.mark.parametrize("scale", [0.5, 0.8, 1.25])
def test_gating_scales_with_the_stage(scale):
    design, drive, corners = budget.read_input(STAGE)
    tt = corners["tt"]
    unit = budget.code_budget(design, tt, 32, drive=drive)
    scaled = budget.code_budget(design, tt, 32, drive=drive, sizing=budget.Sizing(scale=scale))
    assert scaled["gating"] == pytest.approx(scale * unit["gating"], rel=1e-12)
    expected = 2 * 32 * 1.3 * 1.25e-15 * 10.04 * 1.8**2 * 2.44e9
    assert unit["gating"] == pytest.approx(expected, rel=1e-12)
    half = budget.code_budget(design, tt, 16, drive=drive)
    assert half["gating"] == pytest.approx(unit["gating"] / 2, rel=1e-12)
    assert unit["total"] == pytest.approx(sum(unit[key] for key in
                                              ("array", "drivers", "gating", "idle", "lo", "parasitics")), rel=1e-12)


def test_no_gating_term_without_a_stage():
    design, drive, corners = budget.read_input(TRAP)
    assert drive["stage"] is None
    assert budget.code_budget(design, corners["tt"], 32, drive=drive)["gating"] == 0


def test_reference_is_printed_or_said_to_be_missing(tmp_path):
    result = run(STAGE)
    assert result.returncode == 0, result.stderr
    assert "no reference run given" in result.stdout
    assert "best point with rx_peak met" in result.stdout
    given = tmp_path / "budget.toml"
    given.write_text(STAGE.read_text() + '\n[reference]\nrun = "top_ss_hot"\n\n[reference.ss_hot]\n'
                     'efficiency_pct = 20.7\nsupply_mw = 61.1\n')
    design, _, _ = budget.read_input(given)
    assert design["reference"] == {"run": "top_ss_hot", "corners": {"ss_hot": {"efficiency_pct": 20.7, "supply_mw": 61.1}}}
    result = run(given)
    assert result.returncode == 0, result.stderr
    assert "no reference run given" not in result.stdout
    assert "run top_ss_hot:" in result.stdout
    assert "ss_hot: efficiency 20.7 %, supply 61.1 mW" in result.stdout


def test_design_input_reads():
    design, drive, corners = budget.read_input(ROOT / "budget" / "coilpa.toml")
    assert design["rx"] <= drive["stage"]["rx_max"]
    assert budget.finger_legal(drive, 1.0)
    for name, corner in corners.items():
        assert corner["cunit"] == pytest.approx(budget.mim_at_corner(design["cunit_design"], corner["cap"]), rel=2e-3)
        assert 0.4 < corner["on_time"] < 0.56, name


# bad input

@pytest.mark.parametrize(
    "name,message",
    [
        ("missing_key", "missing key r_on_p"),
        ("wrong_type", "corner.tt.vdd: expected a number"),
        ("nan", "corner.tt.r_on_n: not a finite number"),
        ("negative_ron", "corner.tt.r_on_n: must be positive"),
        ("rx_high", "design.rx: 50.0 ohm is outside (0, RL/2)"),
        ("rx_zero", "design.rx: 0.0 ohm is outside (0, RL/2)"),
        ("duty", "corner.tt.d"),
        ("unknown_key", "unknown key duty"),
        ("cap_corner", "corner.tt.cap"),
        ("cells", "design.N: expected a whole number"),
        ("garbled", "not valid TOML"),
        ("no_corner", "no [corner.NAME] table"),
        ("empty", "missing table [design]"),
        ("trap_type", "design.trap: expected true or false"),
        ("switch_falling", "corner.tt.nmos_current: must start at 0 and rise"),
        ("switch_length", "corner.tt.pmos_current: 33 values against 34 of switch_drop"),
        ("both_switches", "give either r_on_n and r_on_p or the switch table"),
        ("drive_missing", "drive: missing key edge"),
        ("table_missing", "unknown key pmos_currents"),
        ("on_time_missing", "corner.tt: missing key on_time"),
        ("on_time_garbled", "corner.tt.on_time: expected a number"),
        ("on_time_range", "corner.tt.on_time: 48.0 is outside (0, 1)"),
        ("stage_missing", "stage: missing key gating_factor"),
        ("stage_no_drive", "[stage] needs a [drive] table"),
        ("failing_bin", "stage.failing_bin: expected two rising widths"),
        ("fingers", "stage.nmos_fingers: expected a whole number"),
        ("reference_zero", "reference.tt.supply_mw: 0 is not a measured figure"),
        ("reference_run", "reference: missing key run"),
        ("reference_corner", "reference: no corner tt_hot"),
    ],
)
def test_bad_input_fails(name, message):
    path = CASES / f"budget_bad_{name}.toml"
    assert path.is_file()
    with pytest.raises(budget.BudgetError, match=re.escape(message)):
        budget.read_input(path)
    result = run(path)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_file_fails():
    result = run(CASES / "budget_no_such_file.toml")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    with pytest.raises(budget.BudgetError, match="no such file"):
        budget.read_input(CASES / "budget_no_such_file.toml")


def test_usage_without_input_fails():
    result = subprocess.run([sys.executable, "-m", "coilpa.budget"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr

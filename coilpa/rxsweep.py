"""Total efficiency over the termination rx, against the closed-form rx,opt.

A command bench: signoff starts it from the project's root with SIGNOFF_HEADER (models at the corner),
SIGNOFF_NETLIST (the leaf blocks), SIGNOFF_DIR and SIGNOFF_VDD set. Block runs of array_side give the switch
on-resistance and the unit capacitance, which fix A, B and rx,opt by equations (4) and (10) of "Design
optimization guidelines for a class of RF switched-capacitor power amplifiers", Section 3. The whole circuit
then runs at full code for each rx, with L2, C3 and Cm recomputed inside output_network, each on one thread in
its own folder, from the deck benches/rxsweep.sp, up to four side by side while cores are idle. Where the efficiency is
highest at an end of the rx range, the error of that end is printed as a bound.
"""

import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coilpa import budget, measure, spicerun
from coilpa.top_post import code_figures
from coilpa.wave import BadInput, command_environment

FREQUENCY = 2.44e9
CELLS = 32
RL = 100.0
Q = 10.0
RX_POINTS = [8.0, 13.0, 18.0, 23.0, 28.0, 34.0, 41.0, 49.0]
PARALLEL = 4
ROOT = Path(__file__).resolve().parent.parent

DECK = ROOT / "benches" / "rxsweep.sp"

# array_side inputs: idle is both low (pmos off, nmos on); both high turns the pmos on and the nmos off
BLOCK_DECK = """array_side switch impedance
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
vgp gp 0 {gate}
vgn gn 0 {gate}
xarray {gp_pins} {gn_pins} top vdd 0 array_side
rbias top 0 1meg
itest 0 top dc 0 ac 1
.control
ac lin 1 {frequency} {frequency}
print real(v(top)) imag(v(top))
rusage time
.endc
.end
"""


def switch_impedance(folder, header, netlist, gate):
    """Impedance a cell presents to the top node (r + 1/(j w C)), from the array's admittance."""
    deck = BLOCK_DECK.format(header=header, netlist=netlist, gate=gate, frequency=FREQUENCY,
                             gp_pins=" ".join(["gp"] * CELLS), gn_pins=" ".join(["gn"] * CELLS))
    text, _, _ = spicerun.ngspice(folder, deck)
    return cell_impedance(text, f"{folder}/run.log")


def cell_impedance(text, where):
    """Series r (ohm) and C (F) of one cell, from the log of the array's AC run with its cells in parallel."""
    real = re.findall(r"^real\(v\(top\)\)\s*=\s*(\S+)", text, re.M)
    imaginary = re.findall(r"^imag\(v\(top\)\)\s*=\s*(\S+)", text, re.M)
    if len(real) != 1 or len(imaginary) != 1:
        raise BadInput(f"{where}: no impedance of the top node")
    try:
        impedance = CELLS * complex(float(real[0]), float(imaginary[0]))
    except ValueError:
        raise BadInput(f"{where}: unreadable impedance {real[0]} {imaginary[0]}") from None
    omega = 2 * math.pi * FREQUENCY
    if not (impedance.real > 0 and impedance.imag < 0):
        raise BadInput(f"{where}: the array does not look like a resistor and capacitor ({impedance:.4g} ohm a cell)")
    return impedance.real, -1 / (omega * impedance.imag)


def closed_form(r_on_n, r_on_p, capacitance):
    """A, B and rx,opt of equations (4) and (10), for the mean on-resistance."""
    omega = 2 * math.pi * FREQUENCY
    g = 2 / (r_on_n + r_on_p)
    l1 = budget.L1(CELLS, capacitance, omega)
    r1 = budget.R1(l1, omega, Q)
    a = budget.A(CELLS, capacitance, g, l1, r1)
    b = budget.B(CELLS, g, l1, r1, omega)
    return a, b, budget.rx_opt(RL, Q, a, b)


def whole_deck(rx, cunit, header, netlist):
    """The bench deck with the corner's models, the cells and this point's rx and cunit after its title."""
    title, _, body = DECK.read_text().partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", f".param rx={rx:g} cunit={cunit:.6g}", body])


def efficiency_at(folder, rx, cunit, header, netlist, vdd):
    _, steps, _ = spicerun.ngspice(folder, whole_deck(rx, cunit, header, netlist))
    return code_figures(folder / "wave.txt", vdd)["efficiency_pct"], steps


def peak_error(points, efficiencies, optimum):
    """Peak rx, its distance from rx,opt in percent, and whether the peak is an end of the range (a bound)."""
    if not optimum > 0:
        raise BadInput(f"rx,opt of {optimum:g} ohm")
    peak, at_end = measure.peak_or_end(points, efficiencies)
    return peak, 100 * abs(peak - optimum) / optimum, at_end


def main():
    try:
        folder, header, netlist, vdd = command_environment()
    except (KeyError, ValueError) as error:
        print(f"rxsweep: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        r_on_n, c_low = switch_impedance(folder / "nmos", header, netlist, 0)
        r_on_p, c_high = switch_impedance(folder / "pmos", header, netlist, "{vdd}")
        capacitance = (c_low + c_high) / 2
        a, b, optimum = closed_form(r_on_n, r_on_p, capacitance)
        with ThreadPoolExecutor(PARALLEL) as pool:
            try:
                runs = list(pool.map(lambda rx: efficiency_at(folder / f"rx{rx:g}", rx, capacitance, header, netlist,
                                                              vdd), RX_POINTS))
            except BaseException:
                # the pool would otherwise wait for points that no longer matter
                spicerun.stop_runs()
                raise
        efficiencies = [run[0] for run in runs]
        peak, error_pct, at_end = peak_error(RX_POINTS, efficiencies, optimum)
    except (BadInput, measure.NotSteady) as error:
        print(f"rxsweep: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in [("r_on_n_ohm", r_on_n), ("r_on_p_ohm", r_on_p), ("c_unit_ff", 1e15 * capacitance),
                        ("a_ohm", a), ("b_ohm", b), ("rx_opt_ohm", optimum)]:
        print(f"{name} = {value:.6g}")
    for rx, value in zip(RX_POINTS, efficiencies):
        print(f"efficiency_rx{rx:g}_pct = {value:.6g}")
    print(f"rx_peak_ohm = {peak:.6g}")
    print(f"peak_error_pct = {error_pct:.6g}")
    if at_end:
        print(f"rxsweep: the efficiency peak is at the end of the range (rx = {peak:g} ohm), so peak_error_pct "
              "is a bound taken at that end", file=sys.stderr)
    print(f"steps = {sum(run[1] for run in runs)}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

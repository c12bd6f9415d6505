"""Output power of the real-number model against the whole circuit at codes 32, 16 and 8.

A command bench: signoff starts it from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
and SIGNOFF_VDD set. The model's parameters come from block runs at the same corner, and the whole circuit
runs the three codes in one transient from benches/agree.sp.
"""

import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from coilpa import budget, measure, model, probed
from coilpa.spicerun import SPICEINIT, Failed, ngspice, printed, stop_runs
from coilpa.wave import BadInput, command_environment, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "agree.sp"
TOP = ROOT / "circuits" / "coilpa.spice"
NETWORK = ROOT / "circuits" / "output_network.spice"

FREQUENCY = 2.44e9
PERIOD = 1 / FREQUENCY
CELLS = 32
LOAD = 100.0
QUALITY = 10.0
PACKAGE = 0.2

# whole circuit: each code with its last sample time in LO periods, as benches/agree.sp switches them
SEGMENTS = [(32, 20), (16, 28), (8, 36)]
WINDOW = 3

# block runs: periods simulated, the last ones measured, and the cells whose switches are probed. The pulse
# run is the longest because the lo buffer's self bias takes about 20 periods to settle at ss_hot and ss_cold.
PULSE_PERIODS = 24
SWITCH_PERIODS = 6
HOLD_PERIODS = 3
BLOCK_MEASURED = 2
SWITCH_CELLS = [0, 8, 16, 24]
PART_CODE = 8

# the gating outputs are replayed from the pulse run, sampled at 2 ps, once they move less than 1% of vdd a
# period, as harmonic series within 0.1% of vdd
REPLAY_POINTS = 205
REPLAY_CHANGE = 0.01
REPLAY_TOLERANCE = 0.001

# largest time step of the block runs, as in the whole-circuit run: against 2 ps it moved the output of the switch
# run by 0.003 dB at tt, and the model by 0.03 dB at ss_hot. The pulse run, whose gating outputs are replayed as
# smooth series, takes 8 ps: against 4 ps its pulse widths moved by 0.0006 T and the model by 0.001 dB
BLOCK_STEP = "4p"
PULSE_STEP = "8p"

# the lo source of every bench: 600 mV pp trapezoid, rising through its mean at each period start
LO_SOURCE = "vlo lo_src 0 pwl(0 0 25.625p 0.3 179.295p 0.3 230.545p -0.3 384.215p -0.3 409.836p 0) r=0"


# idle gating inputs of 30 cells on each line of a side, lumped by bias as benches/startup.sp lumps them: on
# ph the nand's two devices with source and drain at vdd (an idle nand output is high); on ph_n the register's
# clock inverter (xmckp at vdd, xmckn at vss), its two slave devices, at vdd in an idle cell, and its two master
# devices, at vss. The widths must follow cell_gating's devices on ph and ph_n.
IDLE_LOAD = """xidle_nand_n_{side} vdd ph_{side} vdd 0 sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xidle_nand_p_{side} vdd ph_{side} vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xidle_clock_p_{side} vdd ph_{side}_n vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xidle_clock_n_{side} 0 ph_{side}_n 0 0 sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98
xidle_pass_p_{side} vdd ph_{side}_n vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
xidle_pass_n_{side} vdd ph_{side}_n vdd 0 sky130_fd_pr__nfet_01v8 w=21 l=0.15 ad=6.09 as=6.09 pd=42.58 ps=42.58
xidle_master_p_{side} 0 ph_{side}_n 0 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xidle_master_n_{side} 0 ph_{side}_n 0 0 sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78
"""

# an enabled and an idle gating cell on each phase line with the lo path; the enabled ones drive cells 0 and 1
# of one array, so that each side's switch pulse is seen
PULSE_DECK = """agree block run: lo path, gating cells and the switch pulse of each side
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
vmon_lo vdd vdd_lo 0
vmon_phase vdd vdd_phase 0
vmon_on vdd vdd_on 0
vmon_off vdd vdd_off 0
{lo_source}
rlo lo_src lo_in 50
xlo lo_in clk clk_b vdd_lo 0 lo_buffer
xphase clk clk_b ph_a ph_a_n ph_b ph_b_n vdd_phase 0 phase_gen
cwire_a ph_a 0 50f
cwire_a_n ph_a_n 0 50f
cwire_b ph_b 0 50f
cwire_b_n ph_b_n 0 50f
ren_on vdd en_on 1k
ren_off en_off 0 1k
xgate_a ph_a ph_a_n en_on gp_pre_a gn_pre_a vdd_on 0 cell_gating
xgate_b ph_b ph_b_n en_on gp_pre_b gn_pre_b vdd_on 0 cell_gating
xgate_off_a ph_a ph_a_n en_off gp_off_a gn_off_a vdd_off 0 cell_gating
xgate_off_b ph_b ph_b_n en_off gp_off_b gn_off_b vdd_off 0 cell_gating
{idle_a}{idle_b}xarray gp_pre_a gp_pre_b {idle_pins} gn_pre_a gn_pre_b {idle_pins} top_p vdd 0 array_side
xout top_p top_n rf_p rf_n 0 output_network rx={rx} cunit={cunit}
rload rf_p rf_n {load}
.control
option klu
option pivrel=0.1
option bypass=1
set wr_singlescale
set wr_vecnames
save {columns}
tran {step} {stop} 0 {step}
wrdata pulse.txt {columns}
rusage tranpoints
rusage time
.endc
.end
"""

# both arrays with the tank and load, their gating inputs replayed from the pulse run
SWITCH_DECK = """agree block run: switches at their peak current
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
bgp_a gp_a 0 v={gp_a}
bgn_a gn_a 0 v={gn_a}
bgp_b gp_b 0 v={gp_b}
bgn_b gn_b 0 v={gn_b}
xarray_p {pins_gp_a} {pins_gn_a} top_p vdd 0 array_side
xarray_n {pins_gp_b} {pins_gn_b} top_n vdd 0 array_side
xout top_p top_n rf_p rf_n 0 output_network rx={rx} cunit={cunit}
rload rf_p rf_n {load}
.control
option klu
option pivrel=0.1
option bypass=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) {saves}
tran {step} {stop} 0 {step}
{lets}
wrdata switch.txt v(rf_p) v(rf_n) {columns}
rusage tranpoints
rusage time
.endc
.end
"""

# one array with its top held at vss, so that its pmos switches carry only the unit and plate charge
HOLD_DECK = """agree block run: driver and plate charge
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
vmon vdd vdd_array 0
bgp gp 0 v={gp_a}
bgn gn 0 v={gn_a}
xhold {pins_gp} {pins_gn} top vdd_array 0 array_side
vtop top 0 0
.control
option klu
option pivrel=0.1
option bypass=1
set wr_singlescale
set wr_vecnames
save i(vmon) {saves}
tran {step} {stop} 0 {step}
{lets}
wrdata hold.txt i(vmon) i_pmos
rusage tranpoints
rusage time
.endc
.end
"""

# small-signal admittances of the array at the carrier, and the match and trap squares of the network
CAPS_DECK = """agree block run: array and network capacitances
.include {header}
.include {netlist}
vsup vdd 0 {{vdd}}
vhigh high 0 {{vdd}}
xb {pins_high} {pins_high} top_b vdd 0 array_side
vtop_b top_b 0 dc 0 ac 1
xc {pins_low} {pins_low} top_c vdd 0 array_side
vtop_c top_c 0 dc 0 ac 1
xmatch match 0 sky130_fd_pr__cap_mim_m3_1 w={match_side:.6g} l={match_side:.6g}
vmatch match 0 dc 0 ac 1
xtrap trap 0 sky130_fd_pr__cap_mim_m3_1 w={trap_side:.6g} l={trap_side:.6g}
vtrap trap 0 dc 0 ac 1
.control
ac lin 1 {low} {low}
let slow_high = imag(i(vtop_b))
let slow_low = imag(i(vtop_c))
print slow_high slow_low
ac lin 1 {frequency} {frequency}
print real(i(vtop_b)) imag(i(vtop_b)) real(i(vtop_c)) imag(i(vtop_c))
print imag(i(vmatch)) imag(i(vtrap))
rusage time
.endc
.end
"""

# one side's unit capacitors, each its own instance, with the kit's mismatch
MISMATCH_DECK = """agree block run: unit-capacitor mismatch
.include {header}
vdrive drive 0 dc 0 ac 1
{units}
.control
ac lin 1 1meg 1meg
{prints}
rusage time
.endc
.end
"""


# design values

def subckt_parameters(path, name):
    """The name=value pairs on the .subckt line of subcircuit name in path, as strings."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{name}\s.*$", text, re.M | re.I)
    if not match:
        raise BadInput(f"{path}: no subcircuit {name}")
    return dict(re.findall(r"(\w+)=(\S+)", match.group(0)))


def top_parameters(path=TOP):
    """rx (ohm) and the design unit capacitor (F) that coilpa passes to output_network."""
    values = subckt_parameters(path, "coilpa")
    try:
        rx = float(values["rx"])
        cunit = float(values["cunit"].lower().rstrip("f")) * 1e-15
    except (KeyError, ValueError):
        raise BadInput(f"{path}: coilpa has no rx and cunit in femtofarads") from None
    return rx, cunit


def shunt_scale(path=NETWORK):
    """The factor l1_scale on equation (1) that output_network's subcircuit line sets for L1."""
    values = subckt_parameters(path, "output_network")
    try:
        scale = float(values["l1_scale"])
    except (KeyError, ValueError):
        raise BadInput(f"{path}: output_network has no l1_scale") from None
    if not scale > 0:
        raise BadInput(f"{path}: l1_scale {scale:g} is not positive")
    return scale


def network_values(rx, cunit, scale=1.0):
    """L1, R1, L2, R2 and the drawn Cm and C3 of output_network: equation (1) times scale for L1, and
    equation (3) with the trap."""
    omega = 2 * math.pi * FREQUENCY
    shunt = scale * budget.L1(CELLS, cunit, omega)
    match = budget.Cm(rx, LOAD, omega)
    series, r_series, trap = budget.trap(budget.L2(rx, LOAD, match), omega, QUALITY)
    return {"l_shunt": shunt, "r_shunt": omega * shunt / QUALITY, "l_series": series, "r_series": r_series,
            "c_match_design": match, "c_trap_design": trap}


def mim_side(capacitance, units):
    """Side (um) of each of units equal kit MIM squares for capacitance at tt, as output_network draws them."""
    return math.sqrt(capacitance / units / 2e-15) - 0.15


def unit_size(netlist):
    """Width and length (um) of the array's unit capacitor, from the first MIM line of the netlist."""
    for line in probed.netlist_lines(netlist):
        if "sky130_fd_pr__cap_mim_m3_1" in line.lower():
            values = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", line.lower()))
            if "w" in values and "l" in values:
                return float(values["w"]), float(values["l"])
    raise BadInput(f"{netlist}: no unit capacitor")


# pulse block run

def periodic_crossings(time, values, level, rising, start):
    found = crossings(time, values, level, rising)
    return found[found >= start]


def phase_of(times, what):
    """Mean time within the LO period of periodic events, and their spread (s)."""
    if len(times) < 2:
        raise Failed(f"fewer than two {what} in the measured periods")
    angles = np.exp(2j * math.pi * np.asarray(times) / PERIOD)
    mean = np.angle(np.mean(angles)) * PERIOD / (2 * math.pi) % PERIOD
    spread = float(np.max(np.abs(np.angle(angles / np.exp(2j * math.pi * mean / PERIOD))))) * PERIOD / (2 * math.pi)
    return float(mean), spread


def switch_pulse(table, vdd, start, cell=0):
    """Times from pmos turn-on to the next nmos turn-on of one cell, as shares of the period."""
    time = table["time"]
    pmos_on = periodic_crossings(time, table[f"v(xarray.xcell{cell}.gp)"], vdd / 2, False, start)
    nmos_on = periodic_crossings(time, table[f"v(xarray.xcell{cell}.gn)"], vdd / 2, True, start - PERIOD)
    widths = []
    for begin in pmos_on:
        later = nmos_on[nmos_on > begin]
        if len(later):
            widths.append((later[0] - begin) / PERIOD)
    if len(widths) < 2:
        raise Failed("fewer than two switch pulses in the measured periods")
    return widths


def pulse_timing(table, vdd, start, cell=0):
    """Switch pulse of one cell (pmos on to nmos on, share of the period) and its pmos turn-on after the lo."""
    widths = switch_pulse(table, vdd, start, cell)
    pmos_on = periodic_crossings(table["time"], table[f"v(xarray.xcell{cell}.gp)"], vdd / 2, False, start)
    delay, spread = phase_of(pmos_on, "pmos turn-ons")
    return {"pulse_width": float(np.mean(widths)), "plate_delay": delay,
            "pulse_spread": max(widths) - min(widths), "delay_spread": spread}


def last_period(time, values, points=REPLAY_POINTS):
    """One period of a waveform, the last whole one of the run, on points equal steps from a period start.

    Returns the samples and their largest change from the period before, so that a run still settling shows.
    """
    end = math.floor(time[-1] / PERIOD + 1e-6) * PERIOD
    if end - 2 * PERIOD < time[0]:
        raise Failed("fewer than two whole periods to replay")
    phase = np.arange(points) * PERIOD / points
    last = np.interp(end - PERIOD + phase, time, values)
    before = np.interp(end - 2 * PERIOD + phase, time, values)
    return last, float(np.max(np.abs(last - before)))


def fourier(samples, tolerance):
    """Mean and harmonic phasors of one period of samples, as few harmonics as keep every sample within tolerance."""
    spectrum = np.fft.rfft(samples) / len(samples)
    for count in range(1, len(spectrum)):
        kept = spectrum.copy()
        kept[count + 1:] = 0
        if np.max(np.abs(np.fft.irfft(kept * len(samples), len(samples)) - samples)) <= tolerance:
            return spectrum[:count + 1]
    raise Failed(f"no harmonic series keeps the waveform within {tolerance:g} V")


def replay(samples, tolerance):
    """Behavioural-source expression that repeats one period of samples as a sum of harmonics.

    A pwl source sets a breakpoint at each corner, and ngspice cuts its step tenfold after every one, so the
    waveform is written as a smooth series instead, which leaves the step to the circuit.
    """
    spectrum = fourier(samples, tolerance)
    terms = [f"{spectrum[0].real:.6g}"]
    for harmonic, phasor in enumerate(spectrum[1:], start=1):
        omega = f"{2 * math.pi * harmonic / PERIOD:.10g}"
        terms.append(f"{2 * phasor.real:+.6g}*cos({omega}*time) {-2 * phasor.imag:+.6g}*sin({omega}*time)")
    return "\n+ ".join(terms)


PULSE_COLUMNS = ["v(gp_pre_a)", "v(gn_pre_a)", "v(gp_pre_b)", "v(gn_pre_b)", "v(xarray.xcell0.gp)",
                 "v(xarray.xcell0.gn)", "v(xarray.xcell1.gp)", "v(xarray.xcell1.gn)", "v(ph_a_n)", "v(ph_b_n)",
                 "i(vmon_lo)", "i(vmon_phase)", "i(vmon_on)", "i(vmon_off)"]


def pulse_run(folder, header, netlist, vdd, rx, cunit):
    lines = probed.netlist_lines(netlist)
    deck = PULSE_DECK.format(header=header, netlist=netlist, lo_source=LO_SOURCE, idle_a=IDLE_LOAD.format(side="a"),
                             idle_b=IDLE_LOAD.format(side="b"), idle_pins=" ".join(["0"] * (CELLS - 2)), rx=f"{rx:g}",
                             cunit=f"{cunit * 1e15:g}f", load=f"{LOAD:g}", columns=" ".join(PULSE_COLUMNS),
                             stop=f"{PULSE_PERIODS * PERIOD * 1e9:.6f}n", step=PULSE_STEP)
    title, _, body = deck.partition("\n")
    _, steps, seconds = ngspice(folder, f"{title}\n{probed.expand(body, lines)}")
    table = read_table(folder / "pulse.txt", [probed.expand(name, lines).strip() for name in PULSE_COLUMNS])
    table = dict(zip(["time"] + PULSE_COLUMNS, table.values()))
    values = pulse_figures(table, vdd)
    values.update({"steps": steps, "cpu": seconds})
    return values


def pulse_figures(table, vdd, periods=BLOCK_MEASURED):
    """Each side's switch pulse, the gating outputs to replay, and the lo path and gating currents.

    The enabled and idle gating cells share one monitor each, so each current is half of its monitor's.
    """
    time = table["time"]
    start = time[-1] - periods * PERIOD
    values = {}
    for side, cell in (("a", 0), ("b", 1)):
        timing = pulse_timing(table, vdd, start - PERIOD, cell)
        values.update({f"{name}_{side}": value for name, value in timing.items()})
        for name in ("gp_pre", "gn_pre"):
            values[f"{name}_{side}"], change = last_period(time, table[f"v({name}_{side})"])
            if change > REPLAY_CHANGE * vdd:
                raise measure.NotSteady(f"{name}_{side} still moves by {change:.3f} V a period after "
                                        f"{PULSE_PERIODS} periods")
    current = {name: measure.mean(time, table[f"i({name})"], start, time[-1])
               for name in ("vmon_lo", "vmon_phase", "vmon_on", "vmon_off")}
    values.update({"i_lo": current["vmon_lo"] + current["vmon_phase"], "i_gating_on": current["vmon_on"] / 2,
                   "i_gating_off": current["vmon_off"] / 2})
    return values


# switch block runs

def gate_trains(timing, vdd):
    """The gating outputs of the pulse run, each side's own, one period repeated."""
    return {f"{name}_{side}": replay(timing[f"{name}_pre_{side}"], REPLAY_TOLERANCE * vdd)
            for side in "ab" for name in ("gp", "gn")}


def switch_current(lines, path, cell, kind):
    """The finger currents of one cell's switch, and an ngspice expression of the sum of their magnitudes."""
    names = [f"@m.{path}{name}.m{model}[id]" for name, model in probed.fingers(lines, cell, kind)]
    return names, probed.magnitude_sum(names)



def switch_run(folder, header, netlist, vdd, rx, cunit, timing, code=CELLS):
    lines = probed.netlist_lines(netlist)
    pins = {f"pins_{name}": " ".join(name if k < code else "0" for k in range(CELLS))
            for name in ("gp_a", "gn_a", "gp_b", "gn_b")}
    saves, lets, columns = ["v(top_p)", "v(top_n)"], [], ["v(top_p)", "v(top_n)"]
    for side in "pn":
        for k in SWITCH_CELLS:
            kinds = (("pfet", "i_p"), ("nfet", "i_n")) if side == "p" else (("pfet", "i_p"),)
            for kind, label in kinds:
                names, expression = switch_current(lines, f"xarray_{side}.", k, kind)
                saves += names
                lets.append(f"let {label}_{side}{k} = {expression}")
                columns.append(f"{label}_{side}{k}")
            saves.append(f"v(xarray_{side}.xcell{k}.plate)")
            lets.append(f"let v_plate_{side}{k} = v(xarray_{side}.xcell{k}.plate)")
            columns.append(f"v_plate_{side}{k}")
        saves += [f"v(xarray_{side}.xcell0.gp)", f"v(xarray_{side}.xcell0.gn)"]
        lets += [f"let gate_p_{side} = v(xarray_{side}.xcell0.gp)", f"let gate_n_{side} = v(xarray_{side}.xcell0.gn)"]
        columns += [f"gate_p_{side}", f"gate_n_{side}"]
    deck = SWITCH_DECK.format(header=header, netlist=netlist, rx=f"{rx:g}", cunit=f"{cunit * 1e15:g}f",
                              load=f"{LOAD:g}", stop=f"{SWITCH_PERIODS * PERIOD * 1e9:.6f}n", step=BLOCK_STEP,
                              saves=" ".join(saves), lets="\n".join(lets), columns=" ".join(columns),
                              **gate_trains(timing, vdd), **pins)
    title, _, body = deck.partition("\n")
    _, steps, seconds = ngspice(folder, f"{title}\n{probed.expand(body, lines)}")
    table = read_table(folder / "switch.txt", ["v(rf_p)", "v(rf_n)"] + columns)
    table["v_top_p"] = table.pop("v(top_p)")
    table["v_top_n"] = table.pop("v(top_n)")
    values = switch_figures(table, vdd, code)
    values.update({"steps": steps, "cpu": seconds})
    return values


def large_signal(time, drop, current, start, stop):
    """Integral of drop times current over the integral of current squared (ohm), both taken as magnitudes."""
    inside = (time >= start) & (time <= stop)
    energy = np.trapezoid(np.abs(drop[inside] * current[inside]), time[inside])
    square = np.trapezoid(current[inside] ** 2, time[inside])
    if not square > 0:
        raise Failed("a switch carries no current")
    return float(energy / square)


def switch_figures(table, vdd, code=CELLS, periods=BLOCK_MEASURED):
    """Each side's plates, top and pmos charge at the carrier, the switches' large-signal on-resistance and
    peak current, and the block's own output and pulses.

    Cells below code are enabled. An idle cell's nmos carries only the top node's current, so it is kept apart.
    """
    time = table["time"]
    stop = time[-1]
    start = stop - periods * PERIOD
    active = [k for k in SWITCH_CELLS if f"i_p_p{k}" in table and k < code]
    idle = [k for k in SWITCH_CELLS if f"v_plate_p{k}" in table and k >= code]
    if not active:
        raise BadInput("no switch currents of an enabled cell in the table")
    inside = time >= start
    output = table["v(rf_p)"] - table["v(rf_n)"]
    amplitude = measure.harmonics(time, output, PERIOD, periods, count=1)[1]
    earlier = measure.harmonics(time, output, PERIOD, periods, end=start, count=1)[1]

    def resistance(cells, kind):
        drops = {"p": lambda k: vdd - table[f"v_plate_p{k}"], "n": lambda k: table[f"v_plate_p{k}"]}
        return float(np.mean([large_signal(time, drops[kind](k), table[f"i_{kind}_p{k}"], start, stop) for k in cells]))

    def peak(cells, kind):
        return max(float(np.max(table[f"i_{kind}_p{k}"][inside])) for k in cells)

    def fundamental(name):
        return complex(measure.harmonics(time, table[name], PERIOD, periods, count=1)[1])

    # ngspice gives a finger's current in the direction it conducts, which is toward the lower terminal
    def charge(side, k):
        current = table[f"i_p_{side}{k}"] * np.sign(vdd - table[f"v_plate_{side}{k}"])
        return measure.mean(time, current, start, stop) * PERIOD

    values = {
        "r_on_p": resistance(active, "p"),
        "r_on_n": resistance(active, "n"),
        "peak_p": peak(active, "p"),
        "peak_n": peak(active, "n"),
        "pout_dbm": measure.power_dbm(amplitude, LOAD),
        "settle_db": abs(measure.dbc(amplitude, earlier)),
    }
    for side in "pn":
        gates = {"time": time, "v(xarray.xcell0.gp)": table[f"gate_p_{side}"],
                 "v(xarray.xcell0.gn)": table[f"gate_n_{side}"]}
        values[side] = {
            "plate": complex(np.mean([fundamental(f"v_plate_{side}{k}") for k in active])),
            "top": fundamental(f"v_top_{side}"),
            "charge": float(np.mean([charge(side, k) for k in active])),
            "pulse_width": float(np.mean(switch_pulse(gates, vdd, start - PERIOD))),
        }
        if idle:
            values[side]["idle_plate"] = complex(np.mean([fundamental(f"v_plate_{side}{k}") for k in idle]))
    if idle:
        values.update({"r_on_idle": resistance(idle, "n"), "peak_idle": peak(idle, "n")})
    return values


def describing(full, part, cunit, still):
    """Enabled plate's carrier phasor with a still top, the share of the top that it follows, the idle nmos and
    the top's share in the pmos charge.

    Each block run gives an enabled plate P and its top V at the carrier. P = plate + follow V holds at both
    codes, so two runs fix plate and follow. An idle plate is -r (jwC (P - V)), which gives r_on_idle. The
    pmos charge a period is still + C Re(charge V), where still is the held-top run's, so the two runs fix
    charge as well.
    """
    if abs(full["top"] - part["top"]) < 1e-3 * abs(full["top"]):
        raise BadInput("the two codes' top nodes are alike, so the plate's share of the top is not defined")
    if "idle_plate" not in part:
        raise BadInput("the lower code's block run has no idle cell")
    follow = (full["plate"] - part["plate"]) / (full["top"] - part["top"])
    plate = full["plate"] - follow * full["top"]
    omega = 2 * math.pi * FREQUENCY
    current = 1j * omega * cunit * (part["idle_plate"] - part["top"])
    idle = -part["idle_plate"] / current
    if not idle.real > 0:
        raise BadInput(f"idle plate impedance {idle:.4g} ohm has no positive resistance")

    # Re(charge V) = a Re(V) - b Im(V) for charge = a + j b
    tops = [full["top"], part["top"]]
    matrix = np.array([[top.real, -top.imag] for top in tops])
    if abs(np.linalg.det(matrix)) < 1e-3 * abs(tops[0]) * abs(tops[1]):
        raise BadInput("the two codes' top nodes are in phase, so the top's share in the charge is not defined")
    a, b = np.linalg.solve(matrix, [(full["charge"] - still) / cunit, (part["charge"] - still) / cunit])
    return {"plate": plate, "follow": follow, "r_on_idle": idle.real, "idle_reactance": idle.imag,
            "charge": complex(a, b)}


def hold_run(folder, header, netlist, vdd, timing):
    lines = probed.netlist_lines(netlist)
    saves, terms = [], []
    for k in range(CELLS):
        names, expression = switch_current(lines, "xhold.", k, "pfet")
        saves += names
        terms.append(expression)
    trains = gate_trains(timing, vdd)
    deck = HOLD_DECK.format(header=header, netlist=netlist, gp_a=trains["gp_a"], gn_a=trains["gn_a"],
                            pins_gp=" ".join(["gp"] * CELLS), pins_gn=" ".join(["gn"] * CELLS),
                            stop=f"{HOLD_PERIODS * PERIOD * 1e9:.6f}n", step=BLOCK_STEP, saves=" ".join(saves),
                            lets="let i_pmos = " + " + ".join(terms))
    _, steps, seconds = ngspice(folder, deck)
    table = read_table(folder / "hold.txt", ["i(vmon)", "i_pmos"])
    values = hold_figures(table)
    values.update({"steps": steps, "cpu": seconds})
    return values


def hold_figures(table, periods=1):
    """Final-driver current of one enabled cell (A) and the charge that one pmos switch draws a period (C)."""
    time = table["time"]
    start, stop = measure.window(time, PERIOD, periods)
    array = measure.mean(time, table["i(vmon)"], start, stop)
    switches = measure.mean(time, table["i_pmos"], start, stop)
    if not (switches > 0 and array > switches):
        raise Failed(f"array current {array:g} A against {switches:g} A in its pmos switches")
    return {"i_driver": (array - switches) / CELLS, "plate_charge": switches / CELLS / FREQUENCY}


# capacitance block runs

def caps_run(folder, header, netlist, network):
    deck = CAPS_DECK.format(header=header, netlist=netlist, pins_high=" ".join(["high"] * CELLS),
                            pins_low=" ".join(["0"] * CELLS), frequency=FREQUENCY, low=CAP_FREQUENCY,
                            match_side=mim_side(network["c_match_design"], budget.CM_UNITS),
                            trap_side=mim_side(network["c_trap_design"], budget.C3_UNITS))
    text, _, seconds = ngspice(folder, deck)
    values = caps_figures(text, top_parasitic(probed.netlist_lines(netlist)), f"{folder}/run.log")
    values.update({"steps": 0, "cpu": seconds})
    return values


# where the switches' resistance and the plates' parasitics leave the unit capacitor's reactance alone
CAP_FREQUENCY = 100e6

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)\w*", text.lower())
    if not match:
        raise BadInput(f"unreadable value {text}")
    try:
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except ValueError:
        raise BadInput(f"unreadable value {text}") from None


def top_parasitic(lines):
    """Capacitance from the array's top node to every net but the plates (F), from the extracted netlist.

    The top-to-plate part switches with the plate and belongs to the unit capacitor. A schematic has none.
    """
    body = probed.subcircuit(lines, "array_side")
    if body is None:
        raise BadInput("the netlist has no subcircuit array_side")
    total = 0.0
    for words in body:
        if words[0][0] not in "cC" or len(words) < 4:
            continue
        nodes = [words[1].lower(), words[2].lower()]
        if "top" in nodes and not any("plate" in node for node in nodes):
            total += spice_number(words[3])
    return total


def caps_figures(text, top, where):
    """Unit capacitor switched at each plate, small-signal switches, Cm and C3 (F, ohm), given the top parasitic.

    The unit comes from the top node's admittance at CAP_FREQUENCY, where the switch and the plate's own
    parasitic in series with it shift the reactance by less than 0.01%. At the carrier each state's
    admittance, less the parasitic top, is 32 cells of r + 1/(j w C) in parallel, which gives r.
    """
    omega = 2 * math.pi * FREQUENCY

    # ngspice gives a source's current into its + node, so the current that it drives into the top is -i
    total = -(printed(text, "slow_high", where) + printed(text, "slow_low", where)) / 2 / (2 * math.pi * CAP_FREQUENCY)
    unit = (total - top) / CELLS

    def current(name):
        return complex(printed(text, f"real(i({name}))", where), printed(text, f"imag(i({name}))", where))

    high = -current("vtop_b") - 1j * omega * top
    low = -current("vtop_c") - 1j * omega * top
    if not (high.imag > 0 and low.imag > 0):
        raise Failed(f"{where}: the array's admittances are not capacitive")
    cell_high, cell_low = CELLS / high, CELLS / low
    match = budget.CM_UNITS * -printed(text, "imag(i(vmatch))", where) / omega
    trap = budget.C3_UNITS * -printed(text, "imag(i(vtrap))", where) / omega
    if not (unit > 0 and match > 0 and trap > 0 and cell_high.real > 0 and cell_low.real > 0):
        raise Failed(f"{where}: a capacitance or resistance is not positive")
    return {"cunit": unit, "c_top": top, "r_small_p": cell_high.real, "r_small_n": cell_low.real,
            "c_match": match, "c_trap": trap}


def mismatch_header(header):
    """The corner's header with the kit's mismatch switched on, keeping its fixed seed."""
    text = Path(header).read_text()
    if not re.search(r"^\.option seed=\d+", text, re.M):
        raise BadInput(f"{header}: no fixed seed")

    # a mismatch sample's header (the amam bench) has it on already, with the sample's own seed
    if re.search(r"^\.param MC_MM_SWITCH=1\s*$", text, re.M):
        return text
    if not re.search(r"^\.param MC_MM_SWITCH=0\s*$", text, re.M):
        raise BadInput(f"{header}: no MC_MM_SWITCH=0 line to switch the mismatch on")
    return re.sub(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)


def mismatch_run(folder, header, netlist):
    width, length = unit_size(netlist)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(mismatch_header(header))
    units = "\n".join(f"xcu{k} drive plate{k} sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}\nvplate{k} plate{k} 0 0"
                      for k in range(CELLS))
    prints = "\n".join(f"print imag(i(vplate{k}))" for k in range(CELLS))
    text, _, seconds = ngspice(folder, MISMATCH_DECK.format(header=folder / "header.spice", units=units, prints=prints))
    values = [printed(text, f"imag(i(vplate{k}))", f"{folder}/run.log") / (2 * math.pi * 1e6) for k in range(CELLS)]
    return {"cap_sigma": sigma_over_mean(values), "steps": 0, "cpu": seconds}


def sigma_over_mean(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)) or not np.all(values > 0):
        raise BadInput("unit capacitances must be at least two positive numbers")
    return float(np.std(values, ddof=1) / np.mean(values))


# the model's parameters

def parameters(switch, part, pulse, hold, caps, network, vdd):
    """The model's parameter values, from the block runs' figures."""
    sides = {side: describing(switch[side], part[side], caps["cunit"], hold["plate_charge"]) for side in "pn"}
    values = {f"cunit_{side}{k}": caps["cunit"] for side in "pn" for k in range(CELLS)}
    values.update({
        "frequency": FREQUENCY,
        "r_on_idle": (sides["p"]["r_on_idle"] + sides["n"]["r_on_idle"]) / 2,
        "c_top": caps["c_top"],
        "c_plate": max(hold["plate_charge"] / vdd - caps["cunit"], 0.0),
        "l_shunt": network["l_shunt"],
        "r_shunt": network["r_shunt"],
        "l_series": network["l_series"],
        "r_series": network["r_series"],
        "c_trap": caps["c_trap"],
        "c_match": caps["c_match"],
        "r_load": LOAD,
        "vdd_ref": vdd,
        "i_driver": hold["i_driver"],
        "i_gating_on": pulse["i_gating_on"],
        "i_gating_off": pulse["i_gating_off"],
        "i_lo": pulse["i_lo"],
    })
    for side in "pn":
        for name in ("plate", "follow", "charge"):
            values[f"{name}_{side}_re"] = sides[side][name].real
            values[f"{name}_{side}_im"] = sides[side][name].imag
    return values


def block_parameters(folder, header, netlist, vdd):
    """Model parameters from the block runs at the corner of header, with the runs' own figures.

    The pulse run goes first, with the short small-signal runs beside it, then the three runs that replay its
    gating outputs; runs go side by side only as the gate lets them.
    """
    folder = Path(folder)
    rx, cunit = top_parameters()
    network = network_values(rx, cunit, shunt_scale())
    with ThreadPoolExecutor(2) as pool:
        try:
            caps_job = pool.submit(caps_run, folder / "caps", header, netlist, network)
            mismatch_job = pool.submit(mismatch_run, folder / "mismatch", header, netlist)
            pulse = pulse_run(folder / "pulse", header, netlist, vdd, rx, cunit)
            part_job = pool.submit(switch_run, folder / f"switch{PART_CODE}", header, netlist, vdd, rx, cunit,
                                   pulse, PART_CODE)
            hold_job = pool.submit(hold_run, folder / "hold", header, netlist, vdd, pulse)
            switch = switch_run(folder / f"switch{CELLS}", header, netlist, vdd, rx, cunit, pulse)
            caps, mismatch = caps_job.result(), mismatch_job.result()
            part, hold = part_job.result(), hold_job.result()
        except BaseException:
            # the pool would otherwise wait for runs that no longer matter
            stop_runs()
            raise
    runs = {"pulse": pulse, "switch": switch, "part": part, "hold": hold, "caps": caps, "mismatch": mismatch}
    return parameters(switch, part, pulse, hold, caps, network, vdd), runs


# whole circuit

def circuit_deck(header, netlist):
    title, _, body = DECK.read_text().partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def code_windows(path, segments=SEGMENTS, window=WINDOW):
    """Output power (dBm), phase (degrees), supply current (A) and settling of each code's last window.

    Settling is how much the output power (dB) and the supply current (share) change when the window ends
    one period earlier, which stays clear of the step from the code before.
    """
    table = read_table(path, ["v(rf_p)", "v(rf_n)", "i(vsup)"])
    time = table["time"]
    output = table["v(rf_p)"] - table["v(rf_n)"]
    found = {}
    for code, last in segments:
        end = last * PERIOD
        if end > time[-1] + measure.SLACK * PERIOD:
            raise Failed(f"{path}: the run ends at {time[-1] / PERIOD:.2f} periods, code {code} needs {last}")
        end = min(end, time[-1])
        late = measure.harmonics(time, output, PERIOD, window, end=end, count=1)[1]
        early = measure.harmonics(time, output, PERIOD, window, end=end - PERIOD, count=1)[1]
        current = -measure.mean(time, table["i(vsup)"], end - window * PERIOD, end)
        before = -measure.mean(time, table["i(vsup)"], end - (window + 1) * PERIOD, end - PERIOD)
        if not current > 0:
            raise Failed(f"{path}: no supply current at code {code}")
        found[code] = {"pout_dbm": measure.power_dbm(late, LOAD), "phase": phase_degrees(late),
                       "supply_current": current, "settle_db": abs(measure.dbc(late, early)),
                       "settle_current": abs(current - before) / current}
    return found


def phase_degrees(phasor):
    """Phase of a cosine-referenced phasor against the lo, which rises through its mean at each period start."""
    degrees = math.degrees(np.angle(phasor)) + 90
    return (degrees + 180) % 360 - 180


def circuit_run(folder, header, netlist):
    _, steps, seconds = ngspice(folder, circuit_deck(header, netlist))
    return code_windows(folder / "circuit.txt"), steps, seconds


# comparison

def enabled_impedance(params, side="p"):
    """Series impedance (ohm) of an enabled cell's switch at the carrier, as plate and follow make it.

    plate + follow v_top is a source plate / (1 - follow) behind follow / ((1 - follow) jwC).
    """
    follow = complex(params[f"follow_{side}_re"], params[f"follow_{side}_im"])
    return follow / ((1 - follow) * 1j * 2 * math.pi * params["frequency"] * params["cunit_p0"])


def error_db(model_dbm, circuit_dbm):
    """Largest |model - circuit| over the codes (dB), and the code where it lies."""
    if not model_dbm or set(model_dbm) != set(circuit_dbm):
        raise BadInput(f"codes differ: model {sorted(model_dbm)}, circuit {sorted(circuit_dbm)}")
    errors = {}
    for code in model_dbm:
        values = (model_dbm[code], circuit_dbm[code])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise BadInput(f"code {code}: output power {values} is not finite")
        errors[code] = abs(values[0] - values[1])
    worst = max(errors, key=errors.get)
    return errors[worst], worst


def model_at_package(folder, params, codes, vdd):
    """The model at each code, at the on-chip supply that the package's 0.2 ohm leaves at the model's current."""
    first = model.evaluate(folder / "supply", params, codes, vdd)
    found = {}
    for result in first:
        inside = vdd - PACKAGE * result["supply_current"]
        found[result["code"]] = model.evaluate(folder / f"code{result['code']}", params, [result["code"]], inside)[0]
    return found


def main():
    try:
        folder, header, netlist, vdd = command_environment()
    except (KeyError, ValueError) as error:
        print(f"agree: environment incomplete: {error}", file=sys.stderr)
        return 2
    codes = [code for code, _ in SEGMENTS]
    pool = ThreadPoolExecutor(1)
    try:
        circuit_job = pool.submit(circuit_run, folder / "circuit", header, netlist)
        params, blocks = block_parameters(folder / "blocks", header, netlist, vdd)
        model.write_params(folder / "coilpa_params.txt", params)
        models = model_at_package(folder / "model", folder / "coilpa_params.txt", codes, vdd)
        circuit, circuit_steps, circuit_seconds = circuit_job.result()
        worst, worst_code = error_db({code: models[code]["pout_dbm"] for code in codes},
                                     {code: circuit[code]["pout_dbm"] for code in codes})
    except (BadInput, measure.NotSteady, OSError, np.linalg.LinAlgError) as error:
        # the whole-circuit run would go on for minutes after a block run failed
        stop_runs()
        print(f"agree: {error}", file=sys.stderr)
        return 1
    finally:
        pool.shutdown()

    pulse, switch, part, hold, caps = (blocks[name] for name in ("pulse", "switch", "part", "hold", "caps"))
    figures = {"error_db": worst, "worst_code": worst_code}
    for code in codes:
        figures[f"pout_model_{code}_dbm"] = models[code]["pout_dbm"]
        figures[f"pout_circuit_{code}_dbm"] = circuit[code]["pout_dbm"]
        figures[f"error_{code}_db"] = models[code]["pout_dbm"] - circuit[code]["pout_dbm"]
        figures[f"phase_model_{code}_deg"] = models[code]["phase"]
        figures[f"phase_circuit_{code}_deg"] = circuit[code]["phase"]
        figures[f"supply_model_{code}_ma"] = 1e3 * models[code]["supply_current"]
        figures[f"supply_circuit_{code}_ma"] = 1e3 * circuit[code]["supply_current"]
        figures[f"settle_{code}_db"] = circuit[code]["settle_db"]
        figures[f"settle_{code}_current_pct"] = 100 * circuit[code]["settle_current"]

    # the parameters, and what the block runs measured beside them
    for side, line in (("p", "a"), ("n", "b")):
        enabled = enabled_impedance(params, side)
        figures.update({
            f"plate_{side}_re_v": params[f"plate_{side}_re"],
            f"plate_{side}_im_v": params[f"plate_{side}_im"],
            f"follow_{side}_re": params[f"follow_{side}_re"],
            f"follow_{side}_im": params[f"follow_{side}_im"],
            f"charge_{side}_re": params[f"charge_{side}_re"],
            f"charge_{side}_im": params[f"charge_{side}_im"],
            f"r_on_enabled_{side}_ohm": enabled.real,
            f"x_on_enabled_{side}_ohm": enabled.imag,
            f"pulse_width_{side}_t": pulse[f"pulse_width_{line}"],
            f"plate_delay_{side}_ps": 1e12 * pulse[f"plate_delay_{line}"],
            f"pulse_width_block_{side}_t": switch[side]["pulse_width"],
        })
    figures.update({
        "r_on_idle_ohm": params["r_on_idle"],
        "r_on_p_large_ohm": switch["r_on_p"],
        "r_on_n_large_ohm": switch["r_on_n"],
        "peak_p_ma": 1e3 * switch["peak_p"],
        "peak_n_ma": 1e3 * switch["peak_n"],
        "r_on_p_large_8_ohm": part["r_on_p"],
        "r_on_n_large_8_ohm": part["r_on_n"],
        "r_on_p_small_ohm": caps["r_small_p"],
        "r_on_n_small_ohm": caps["r_small_n"],
        "cunit_ff": 1e15 * params["cunit_p0"],
        "c_top_ff": 1e15 * params["c_top"],
        "c_plate_ff": 1e15 * params["c_plate"],
        "c_match_ff": 1e15 * params["c_match"],
        "c_trap_ff": 1e15 * params["c_trap"],
        "i_driver_ua": 1e6 * params["i_driver"],
        "i_gating_on_ua": 1e6 * params["i_gating_on"],
        "i_gating_off_ua": 1e6 * params["i_gating_off"],
        "i_lo_ma": 1e3 * params["i_lo"],
        "cap_sigma_pct": 100 * blocks["mismatch"]["cap_sigma"],
        "pout_block_32_dbm": switch["pout_dbm"],
        "pout_block_8_dbm": part["pout_dbm"],
        "settle_block_32_db": switch["settle_db"],
        "settle_block_8_db": part["settle_db"],
    })
    for name in ("pulse", "switch", "part", "hold", "caps", "mismatch"):
        figures[f"steps_{name}"] = blocks[name]["steps"]
        figures[f"cpu_{name}_s"] = blocks[name]["cpu"]
    figures["cpu_blocks_s"] = sum(blocks[name]["cpu"] for name in blocks)
    figures["steps_circuit"] = circuit_steps
    figures["cpu_circuit_s"] = circuit_seconds
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

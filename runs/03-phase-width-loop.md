# Attempt 3: phase generator with a width-control loop

## What was changed

The cross-coupled NAND pair was coupled directly (no delay stage), with low-Vt NMOS, and each NAND got a wide
low-Vt foot device whose gate is a control voltage. One charge pump a side, fed by that side's own ph_n line,
sinks a reference current while ph_n is low and sources 9/16 of it while ph_n is high into 100 fF, so the
control settles where the low time of ph_n is near 9/25 of the period. A poly resistor and L = 0.5 um mirrors
set the reference near 0.1 mA. The line drivers became separate four-stage chains (2.5/6, 7/16, 16/38,
36/84 um) for ph_n, with one stage for ph. This adds a feedback loop, which the specification's start-up
paragraph and the locked startup row take to be absent.

## Runs

Scratch steady-state decks (LO buffer, package, decoupling, phase lines loaded with 0.2 pF on ph and 0.37 pF on
ph_n, 30 ns, last 8 periods), schematic:

| Corner | ph_a_n / ph_b_n low time (T) | ph_n swing (V) | LO buffer, phase generator and lines |
|---|---|---|---|
| tt | 0.373 / 0.373 | -0.03 to 1.87 | 18.5 mW |
| ss_hot | 0.344 / 0.334 | 0.00 to 1.68 | 14.0 mW |
| ss_cold | 0.344 / 0.341 | -0.01 to 1.70 | 12.7 mW |
| ff_cold | 0.381 / 0.383 | -0.03 to 2.05 | 22.8 mW |

`signoff sim signoff/coilpa.toml startup --corner C` met the startup row at every corner (161, 194, 203 and
145 ns at tt, ss_hot, ss_cold and ff_cold).

`signoff sim signoff/coilpa.toml top --corner tt` (schematic, whole circuit, rx = 20 ohm) rejected the run: the
output moved 0.136 dB between the last two 4-period windows, because the control loop was still settling after
30 periods. Over the last 8 periods, read from the same run's waveforms: 11.02 dBm, HD3 -25.93 dBc, 80.9 mW,
efficiency 15.6% at code 32, and 5.93 dBm at code 16 (step 5.09 dB).

## Result

The phase width comes within 0.33 to 0.39 T at every corner and HD3 at tt meets -25 dBc, but efficiency falls
from 19.6% to 15.6%, the step comes near its 5 dB floor, and the loop does not settle within the 30-period run,
so the whole-circuit bench rejects the run. The first-cut phase generator stays installed. Before this circuit
can return, its loop must settle within about 10 periods, its stability must be shown, and the efficiency loss
of the shorter pulse must be recovered.

## Circuit as tried

```
.subckt phase_gen clk clk_b ph_a ph_a_n ph_b ph_b_n vdd vss

* cross-coupled nand pair
Xnand_a clk b_n vctl_a a_n vdd vss phase_gen_nand
Xnand_b clk_b a_n vctl_b b_n vdd vss phase_gen_nand

* line drivers
Xdrive_a a_n ph_a ph_a_n vdd vss phase_gen_driver
Xdrive_b b_n ph_b ph_b_n vdd vss phase_gen_driver

* width control bias
XRREF vdd nbias vss sky130_fd_pr__res_high_po w=0.35 l=10                                        ; about 10 kohm, near 0.1 ma of reference
XMNREF nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; l=0.5 for mirror accuracy
XMNMIR pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; one to one copy for the pmos side
XMPREF pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; wide for a low drop, headroom for vctl at ss_hot

* width control, one pump a side
* each side regulates its own line, so the sides match whatever the clk duty.
Xpump_a ph_a_n vctl_a nbias pbias vdd vss phase_gen_pump
Xpump_b ph_b_n vctl_b nbias pbias vdd vss phase_gen_pump
.ends phase_gen

.subckt phase_gen_pump ph_n vctl nbias pbias vdd vss
* vctl settles where the down current times the low time of ph_n equals the up current times its high
* time, so the 9 to 16 current ratio sets the low time near 0.36 t. The currents are kept near 0.1 ma
* because at tens of microamps the charge shared from the switch nodes swamped the pump and pulled the
* width down to 0.22 t at ss_hot.
XMNI y ph_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; local complement, the line is the only full-swing copy
XMPI y ph_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPS up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58         ; 9/16 of the reference, charges while ph_n is high
XMPW vctl y up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58             ; small switches, little charge sharing
XMNW vctl y dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS dn nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; full reference, discharges while ph_n is low
XC vctl vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92                                              ; 100 ff, ripple of a few tens of mv
.ends phase_gen_pump

.subckt phase_gen_nand clk late ctl y vdd vss
* the pulse starts when late rises, and the foot device gated by vctl sets how fast y then falls
XMN1 y late mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; low vt keeps the loop short at ss_hot
XMN2 mid clk low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 low ctl vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58    ; wide, so vctl at its top leaves the loop almost as fast as without it
XMP1 y late vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; only used out of step, small to unload the loop
XMP2 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58          ; ends each phase on the clock edge
.ends phase_gen_nand

.subckt phase_gen_driver in ph ph_n vdd vss

* ph_n, four stages
XMN1 x1 in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58       ; fanout about 1 on the nand
XMP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58         ; taper about 3
XMP2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 x3 x2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3 x3 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMN4 ph_n x3 vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58   ; 0.37 pf line, full swing on 0.3 t pulses at ss_hot
XMP4 ph_n x3 vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58

* ph, one stage from x2
XMN5 ph x2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58         ; 0.2 pf line
XMP5 ph x2 vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
.ends phase_gen_driver
```

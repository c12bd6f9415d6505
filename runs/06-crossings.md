# Crossings of the specification's ranges

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow:
slow and cold, fast and hot at low supply, and passives against transistors. Every figure is from the
schematic. No block stopped working at a crossing, and none missed its row there.

## LO buffer and phase generator

Start-up bench (benches/startup.sp), LO path with idle gating cells on its lines, model includes written by hand
for each crossing, after the low-Vt gain stages went into the LO buffer.

| Crossing | Start-up | Phase a / b | Line low / high level | LO path |
|---|---|---|---|---|
| ss, 1.62 V, -40 C, res and cap high (ss_cold) | 187.0 ns | 0.516 / 0.513 T | 0.49 / 97.58% of vdd | 7.93 mW |
| ff, 1.62 V, 125 C, nominal passives | 152.97 ns | 0.468 / 0.467 T | 0.33 / 99.67% | 9.08 mW |
| ff, 1.62 V, 125 C, res and cap high | 153.78 ns | 0.468 / 0.467 T | 0.33 / 99.67% | 9.08 mW |
| ss, 1.62 V, -40 C, res and cap low | 186.59 ns | 0.520 / 0.510 T | 0.50 / 97.50% | 7.93 mW |
| ss, 1.62 V, 125 C, res and cap low | 181.27 ns | 0.490 / 0.454 T | 0.52 / 99.06% | 8.46 mW |
| ff, 1.98 V, -40 C, res and cap high | 131.65 ns | 0.476 / 0.491 T | 0.04 / 99.57% | 13.35 mW |

The limits are 1000 ns for start-up, 0.42 to 0.56 T for the phase and at least 90% of vdd for the swing. In a
steady-supply scratch bench of the LO path the clk duty was 49.1 to 50.9% at all these crossings. One crossing
was mended on the way: with every cell enabled, ss with low passives at -40 C gave 0.577 T with a trial LO
buffer, and the original squaring stage brought it to 0.533 T.

## Cell gating and switch array

Block runs of both array sides with the output network at code 32, with the first revision 2 cell (18 um PMOS,
5.3 um NMOS switches), the phase lines driven by an inverter chain from a 50% pulse with 50 ps edges. The real
cell bench could not run at the slow corners then, because the first-pass phase generator started too late.

| Crossing | Dead time rise / fall | Crowbar | Gate edge | Output |
|---|---|---|---|---|
| ss, 1.62 V, -40 C (ss_cold) | 17.2 / 16.7 ps | about 0 fC | 82.5 ps | |
| ff, 1.62 V, 125 C | 12.8 / 3.5 ps | 2.2 fC | 70.8 ps | 12.82 dBm |
| ss, res and cap low, 1.8 V, 27 C | 11.3 / 12.9 ps | 0.5 fC | 73 ps | 13.12 dBm |
| ff, res and cap high, 1.8 V, 27 C | 8.5 / 2.9 ps | 1.4 fC | 60 ps | 14.59 dBm |

The limits are 0 to 20 ps for each dead time, 5 fC for the crowbar charge and 100 ps for the gate edge. These
runs predate the second pass of the cell (smaller switches and drivers, long NMOS-path pull-down), which was not
run at the crossings. The passive crossings were run at 1.8 V and 27 C.

## Output network

The output network has no transistor. Its trap was checked at the cap corners by AC block runs: the L2 and C3
branch is 1797 ohm at 3 f0 at tt, 476 ohm at ff_cold and 440 ohm at ss_hot, where C3 moves with the MIM.

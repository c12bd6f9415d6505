# Cell chain of revision 3 at the crossings

The crossings of the specification's ranges were run once each on the revision 3 cell: the static enable
register, NAND(ph, en_q), the skewed inverters (gp_pre 2.2 / 1.7 um, gn_pre 0.95 um PMOS and a 0.72 / 0.3 um
NMOS), final drivers of 8.4 / 4.8 um and 2.24 / 1.2 um, a 23.04 um PMOS switch and two single-finger 2.04 um
low-Vt NMOS switches. Every figure is from the schematic.

The runs are block runs of both array sides at code 32 with all 64 gating cells and the output network at
rx = 40 ohm and a 51.2 fF unit, 100 ohm across rf_p and rf_n, and the supply through 0.2 ohm and 1 nH with
the decoupling of the whole circuit. Each side's pulse line and register line come from an ideal 0.50 T pulse
with 50 ps edges through three and four inverters, with 50 fF of wire on each line. A run covers 20 LO
periods, and the last 4 are measured in cells 0, 8, 16, 24 and 31 of the positive side and cells 0 and 16 of
the negative side, with nominal devices. Dead times and the on-time are read at half supply on the switch
gates, as in the cell testbench.

| Crossing | Dead time rise / fall | PMOS-gate low time (line) | Crowbar | Gate edge | Output |
|---|---|---|---|---|---|
| tt, for reference | 15.1 / -1.0 ps | 0.529 T (0.494 T) | 2.06 fC | 61.5 ps | 13.19 dBm |
| ss, 1.62 V, -40 C, res and cap high (ss_cold) | 17.9 / 2.9 ps | 0.475 T (0.427 T) | 0.05 fC | 79.1 ps | 12.30 dBm |
| ff, 1.62 V, 125 C, nominal passives | 22.5 / 2.3 ps | 0.530 T (0.519 T) | 2.78 fC | 66.6 ps | 12.02 dBm |
| ss, res and cap low, 1.8 V, 27 C | 15.0 / -0.5 ps | 0.533 T (0.491 T) | 2.30 fC | 68.3 ps | 12.32 dBm |
| ff, res and cap high, 1.8 V, 27 C | 11.8 / -0.2 ps | 0.541 T (0.501 T) | 2.34 fC | 56.2 ps | 13.64 dBm |

The limits are 0 to 20 ps for each dead time, 0.45 to 0.55 T for the PMOS gate's low time, 5 fC for the
crowbar charge and 100 ps for the gate edge. The output is the power into the 100 ohm load over the last
4 periods. No crossing stopped the cell, and the gate edge and crowbar charge hold everywhere.

Two rows are missed with these ideal lines. The rising dead time at ff, 1.62 V and 125 C is 22.5 ps, and the
falling dead time is slightly negative at tt and at both passive crossings. The skew was set in the cell
testbench with the phase generator and the extracted array, where tt gave 7.1 to 11.9 ps rising and 5.4 to
12.2 ps falling over three mismatch samples, so the two benches differ by about 8 ps in the balance of the
two edges. The ideal taper also gives a 0.427 T pulse line at ss_cold, below the phase generator's, which
shortens the PMOS gate's low time there by the same amount.

# Attempt 33: rx 44 ohm on the 51.2 fF unit

The fourth attempt at efficiency_full at ss devices, 1.62 V and 125 C with the kit's low resistor and capacitor
corner (ss_hot_lowrc), after attempts 31 and 32 were left out for the enable walk at ss_cold. Attempt 30 had
found 20.4% there with rx at 44 ohm in scratch decks; this attempt checks that point against every row it can
move, the open ones among them. Installed.

## What was changed

On attempt 29's circuit (51.2 fF unit, L1 at 1.7 times equation (1)): rx from 42 to 44 ohm in coilpa and in
the cell and walk benches, so that output_network recomputes Cm (0.569 to 0.482 pF, four 7.6 um squares a
side), L2 (1.063 to 0.942 nH) and the trap C3 (0.445 to 0.502 pF, 15.7 um square); the budget's rx and rx_max
at 44 ohm.

## Runs

Each in its own copy of the project, array extracted in the same run, nominal devices unless named:

- `signoff sim signoff/coilpa.toml top --corner C --samples 0 --at vdd=V --at temp=T` at the six corners at
  their own supply and temperature, and at the crossings ff 1.62 V 125 C, ff 1.62 V -40 C and tt 1.62 V 125 C
- `signoff sim signoff/coilpa.toml cellwalk --corner C --samples 0` at the six corners
- `signoff sim signoff/coilpa.toml codestep --corner C --samples 0` at tt and ss_cold
- `signoff sim signoff/coilpa.toml cell --corner C --samples 3` at tt, ss_hot, ss_cold and ff_cold, and the
  same on attempt 29's circuit (rx 42 ohm) as the reference for the open rows

## Figures

Top bench:

| Point | pout | HD3 | efficiency | supply | step |
|---|---|---|---|---|---|
| tt | 12.69 dBm | -40.2 dBc | 24.18% | 76.9 mW | 5.90 dB |
| ss_hot | 11.18 dBm | -30.4 dBc | 22.59% | 58.1 mW | 6.02 dB |
| ss_cold | 11.27 dBm | -30.9 dBc | 24.15% | 55.4 mW | 5.88 dB |
| ff_cold | 13.49 dBm | -27.2 dBc | 24.04% | 93.0 mW | 5.88 dB |
| ss_hot_lowrc | 10.66 dBm | -27.5 dBc | 20.38% | 57.1 mW | 5.95 dB |
| ss_cold_lowrc | 10.79 dBm | -27.9 dBc | 21.98% | 54.6 mW | 5.81 dB |
| ff, 1.62 V, 125 C | 11.14 dBm | -27.3 dBc | 20.78% | 62.6 mW | 5.92 dB |
| ff, 1.62 V, -40 C | 11.32 dBm | -27.4 dBc | 22.88% | 59.3 mW | 5.84 dB |
| tt, 1.62 V, 125 C | 11.30 dBm | -40.3 dBc | 22.04% | 61.2 mW | 5.96 dB |

Enable walk (shortest pulse, largest crowbar): tt 0.499 T, 1.21 fC; ss_hot 0.455 T, 0.81 fC; ss_cold 0.271 T,
0.33 fC (0.270 T at rx 42 ohm); ff_cold 0.491 T, 1.56 fC; ss_hot_lowrc 0.450 T, 1.08 fC; ss_cold_lowrc
0.443 T, 0.37 fC. Code step: tt 0.499 T, 1.84 fC, 3 periods; ss_cold 0.442 T, 0.42 fC, 6 periods.

Cell bench, open rows, 3 samples, rx 44 against rx 42 ohm:

| Row | Corner | rx 42 ohm | rx 44 ohm |
|---|---|---|---|
| cell_dead_time_rise | ss_cold | -14.47 to 6.55 ps | -14.68 to 6.41 ps |
| cell_dead_time_rise | ss_hot | -2.68 to 12.52 ps | -2.93 to 12.46 ps |
| cell_dead_time_fall | ss_cold | 0.67 to 12.79 ps | 0.67 to 12.88 ps |
| cell_dead_time_fall | ss_hot | 2.37 to 15.15 ps | 2.37 to 15.17 ps |
| cell_hold_margin | ss_cold | -206.9 to -165.3 ps | -206.9 to -165.3 ps |
| cell_hold_margin | ss_hot | -202.3 to 156.2 ps | -202.3 to 156.2 ps |
| cell_line_swing | ss_hot | 0.793 to 0.837 | 0.793 to 0.837 |
| cell_dead_time_rise | tt | -1.38 to 8.60 ps | -1.56 to 8.48 ps |
| cell_dead_time_rise | ff_cold | 6.20 to 12.83 ps | 6.17 to 12.81 ps |
| cell_dead_time_fall | tt | -3.00 to 5.48 ps | -2.97 to 5.55 ps |
| cell_dead_time_fall | ff_cold | -2.88 to 2.66 ps | -2.88 to 2.61 ps |
| cell_hold_margin | tt | 124.0 to 127.1 ps | 124.1 to 127.1 ps |
| cell_hold_margin | ff_cold | 89.5 to 91.7 ps | 89.5 to 91.7 ps |
| cell_line_swing | tt, ff_cold | 1.01, 1.03 | 1.01, 1.03 |

The other cell rows hold at all four corners; the crowbar charge is at most 2.16 fC (ss_hot).

Met at ss_hot_lowrc by 0.38 point; HD3 at ff_cold takes 1.7 dB of its margin (-28.9 to -27.2 dBc against
-25). The open rows' figures, their worst over corners and samples, move by under a tenth: the walk at
ss_cold 0.270 to 0.271 T, the rising dead time -14.47 to -14.68 ps (ss_cold), the falling one -3.00 to
-2.97 ps (tt), the hold margin and the line swing not at all. Taken corner by corner, the rising dead time's
miss grows by 0.18 ps on 1.38 ps at tt (13%) and by 0.25 ps on 2.68 ps at ss_hot (9%). rx_peak does not
depend on the termination (its sweep sets rx itself).

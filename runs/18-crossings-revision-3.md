# Crossings of revision 3 as built

Each block's shortest bench was run once at the crossings of the specification's ranges on the final revision 3
circuits: slow and cold; fast and hot at low supply; passives against transistors, both ways. The decks are those
of the whole `signoff run` (cell bench with array_side extracted, start-up bench on schematics), with the kit's
includes written by hand for each crossing and nominal devices (no mismatch), run with ngspice outside signoff;
the figures were read with coilpa.cellmeas and coilpa.startup.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow and cold (the ss_cold corner, nominal devices) | ss | 1.62 V | -40 C | high |
| fast and hot at low supply | ff | 1.62 V | 125 C | nominal |
| slow, low passives | ss | 1.62 V | -40 C | low |
| fast, high passives | ff | 1.98 V | -40 C | high |

## Cell chain and switch array (cell bench, cells 0 and 16 of each side, array extracted)

| Crossing | Dead time rise / fall | PMOS on-time | Pulse line | Line swing | Crowbar | Gate edge | Hold margin |
|---|---|---|---|---|---|---|---|
| slow and cold | 4.6 to 7.0 / 0.5 to 1.3 ps | 0.532 to 0.627 T | 0.504 to 0.550 T | 0.910 | 0.05 fC | 86.1 ps | -179.7 ps |
| fast and hot, 1.62 V | 11.7 to 11.8 / 2.7 to 2.9 ps | 0.502 to 0.515 T | 0.534 to 0.546 T | 0.974 | 2.05 fC | 68.9 ps | 146.2 ps |
| slow, low passives | 5.9 to 12.1 / 0.1 to 1.9 ps | 0.518 to 0.637 T | 0.495 to 0.553 T | 0.897 | 0.15 fC | 204.9 ps, a bound | -181.7 ps |
| fast, high passives | 5.3 / 0.0 to 0.1 ps | 0.501 to 0.517 T | 0.500 to 0.515 T | 1.028 | 1.80 fC | 52.2 ps | 111.1 ps |

The rows' limits are 0 to 20 ps for each dead time, 0.45 to 0.55 T for the on-time, 0.45 to 0.56 T for the
pulse line, 0.9 of vdd for the swing, 5 fC, 100 ps and at least 20 ps. Both fast crossings meet every row. Both
slow ones miss the on-time (the positive side's pulse is up to 0.63 T) and the hold margin, as the ss_cold corner
does; the slow crossing with low passives also misses the line swing and leaves a switch gate 0.13 of vdd from
its rail, so its gate edge is printed as the half-period bound. These are the open rows of the cell in
signoff/pending, not new failures of the crossings.

## LO buffer and phase generator (start-up bench, 200 ns supply ramp, idle cells on the lines)

| Crossing | Start-up | Pulse line a / b | Line low / high level | Register line after the pulse line |
|---|---|---|---|---|
| slow and cold | 173.0 ns | 0.500 / 0.513 T | 0.41 / 98.5% of vdd | 67.7 ps |
| fast and hot, 1.62 V | 139.0 ns | 0.507 / 0.522 T | 0.53 / 99.6% | 50.6 ps |
| slow, low passives | 173.5 ns | 0.498 / 0.517 T | 0.42 / 98.5% | 67.6 ps |
| fast, high passives | 148.4 ns | 0.491 / 0.497 T | 0.07 / 99.1% | 58.3 ps |

Start-up is at most 1000 ns and every crossing starts within 174 ns with both lines of each side toggling.

# Attempt 10: the AM-AM INL at the slow corners through the gating NOR's pull-up

An attempt at inl at ss_hot and ss_cold. Not installed: it misses supply_power_full at tt, a row that the
design meets.

## Cause

The model carries the compression of the transistors at the slow corners (code 16 to 32: 4.76 dB at ss_hot and
4.63 dB at ss_cold, top bench of the whole run), which bows the AM-AM curve: INL 1.33 to 1.91 LSB at ss_hot and
1.86 to 2.56 LSB at ss_cold, worst at codes 18 and 19 (amam, whole run of CI). runs/08 traced the compression to
the switch pulse, which the gating NOR's series pull-up shortens at the slow corners.

## What was changed

- cell_gating: XMPEN 6 to 10 um, XMPP 2.4 to 3.6 um, XMPN 2.0 to 3.0 um, which keeps the ratio of the two
  pull-ups and so the skew between gp_pre and gn_pre. Nothing else of runs/08: the array's drivers and the
  phase generator are as built.
- The idle gating lump on each phase line of agree's pulse run follows the wider pull-ups (30 x 6.6 um).

## Runs

- `signoff sim signoff/coilpa.toml amam --corner ss_cold --samples 2` and the same at ss_hot (array extracted,
  model with the corner's block runs), in a scratch copy of the project.
- `signoff sim signoff/coilpa.toml top --corner tt` and `--corner ss_cold` (array extracted), same copy.

## Figures

| Run | Corner | Figure | With the change | As built (whole run of CI) |
|---|---|---|---|---|
| amam, sample 1 | ss_hot | inl_lsb | 0.54 | 1.68 |
| amam, sample 2 | ss_hot | inl_lsb | 0.81 | 1.72 |
| amam, sample 1 | ss_cold | inl_lsb | 0.89 | 2.37 |
| amam, sample 2 | ss_cold | inl_lsb | 1.28 | 1.86 |
| amam, samples 1 and 2 | ss_cold | dnl_lsb | 0.14 and 0.19 | 0.37 and 0.28 |
| top | tt | supply_mw | 97.26 | 88.43 |
| top | tt | pout_dbm, efficiency | 13.59 dBm, 23.48% | 12.84 dBm, 21.77% |
| top | tt | step_db | 5.80 | 5.61 |
| top | ss_cold | efficiency, step_db | 23.08%, 5.57 | 14.69%, 4.63 |

## Outcome

The wider pull-up cuts the slow-corner INL by a factor of 1.5 to 3 and meets it at ss_hot in both samples and
at ss_cold in sample 1 (0.89 LSB), but ss_cold sample 2 still reads 1.28 LSB, and the supply power at tt rises
to 97.3 mW against 90 mW, the trade that runs/08 and runs/09 found for efficiency_full and step_linear. The
inl row stays open with the installed design's figures.

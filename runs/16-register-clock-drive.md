# Attempt 16: stronger local clock and slave pass device

An attempt at cell_hold_margin at ss_cold. Not installed.

## What was changed

In cell_gating, the NMOS of the local clock inverter (XMCKN) went from 0.84 to 1.5 um, so that ck_b falls sooner
after ph_n rises, and the slave's NMOS pass device (XMSIN) from 0.5 to 1.0 um, so that it passes the master's
high level before the slave's feedback is released.

## Runs

`signoff sim signoff/coilpa.toml cell --corner ss_cold` (3 mismatch samples, array extracted) in a scratch
copy of the tree, against the same bench on the design as built.

## Figures

| Figure at ss_cold | As built | This attempt |
|---|---|---|
| cell_hold_margin, samples 2 and 3 | -193.6 / -179.2 ps | -193.1 / -182.6 ps |
| cell_line_swing, samples 2 and 3 | 0.923 / 0.927 | 0.835 / 0.831 |
| sample 1 | no figure (phase edges not one period apart) | no figure (the same) |

The hold margin did not move, because the register line itself rises 82 ps after the pulse line falls and
its slow edge at ss_cold sets most of the register's 146 ps. The extra 0.66 um a cell on ph_n cost line swing.

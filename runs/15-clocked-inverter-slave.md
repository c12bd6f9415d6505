# Attempt 15: clocked-inverter slave in the enable register

An attempt at cell_hold_margin and cell_walk_pulse at the slow corners, where the registered enable changes
during the next pulse because the register line lags the pulse line and the register is slow. Not installed.

## What was changed

The slave latch of the static register became a clocked inverter driving en_q directly, its NMOS gated by ph_n,
with a keeper PMOS, 2.94 um of gate a cell on ph_n. The master's pass gates were widened so that ck_b opened
them at ss_cold.

## Runs

Scratch whole-bench runs of the cell bench's circuit, one nominal sample, at tt and ss_cold, and
`signoff sim signoff/coilpa.toml cell --corner tt` (3 mismatch samples), array extracted.

## Figures

| Figure | First static register | Clocked-inverter slave |
|---|---|---|
| clock-to-output at tt (ph_n rising at the cell to en_q at half supply) | 89 to 108 ps | 58 to 62 ps falling, 89 to 90 ps rising |
| clock-to-output at ss_cold | about 146 ps | 98 to 147 ps |

With narrower master pass gates the register never toggled at ss_cold, because ck_b rose too slowly to open the
master. In the tt cell bench, sample 1, the enable changed at the capturing edge: the master closes two to
three gate delays after ph_n rises, while the slave opens at ph_n itself, so a half-set value passed through and
en_q sagged to 0.9 V during the next pulse, a partial pulse. The register kept the transmission-gate slave.

coilpa whole circuit at code 32, then 16, then 8, in one transient
* the models and cells come from the agree command, which runs this deck
.include circuits/coilpa.spice

* package and bond wire
vsup vdd_pkg 0 {vdd}
rpkg vdd_pkg vdd_bond 0.2
lpkg vdd_bond vdd 1n

* lo, 600 mV pp from 50 ohm, 41 ps 10-90% edges
* it starts at its mean, on a rising edge, so that the operating point leaves no step on the input coupling
* and the self bias does not slew for about ten periods
vlo lo_src 0 pwl(0 0 25.625p 0.3 179.295p 0.3 230.545p -0.3 384.215p -0.3 409.836p 0) r=0
rlo lo_src lo_in 50

* thermometer code through 1 kohm: 32 for 20 periods, 16 for the next 8, then 8 for the last 8
* en16-en31 fall at 20 periods and en8-en15 at 28, with 100 ps edges; each cell takes its enable at the
* end of its next pulse. Code 32 comes first and longest because the lo buffer's self bias takes about
* 20 periods to settle at ss_hot and ss_cold.
ven_low en_low 0 {vdd}
ven_mid en_mid 0 pwl(0 {vdd} 11.475410n {vdd} 11.575410n 0)
ven_high en_high 0 pwl(0 {vdd} 8.196721n {vdd} 8.296721n 0)
ren0 en_low en0 1k
ren1 en_low en1 1k
ren2 en_low en2 1k
ren3 en_low en3 1k
ren4 en_low en4 1k
ren5 en_low en5 1k
ren6 en_low en6 1k
ren7 en_low en7 1k
ren8 en_mid en8 1k
ren9 en_mid en9 1k
ren10 en_mid en10 1k
ren11 en_mid en11 1k
ren12 en_mid en12 1k
ren13 en_mid en13 1k
ren14 en_mid en14 1k
ren15 en_mid en15 1k
ren16 en_high en16 1k
ren17 en_high en17 1k
ren18 en_high en18 1k
ren19 en_high en19 1k
ren20 en_high en20 1k
ren21 en_high en21 1k
ren22 en_high en22 1k
ren23 en_high en23 1k
ren24 en_high en24 1k
ren25 en_high en25 1k
ren26 en_high en26 1k
ren27 en_high en27 1k
ren28 en_high en28 1k
ren29 en_high en29 1k
ren30 en_high en30 1k
ren31 en_high en31 1k

xpa lo_in en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 rf_p rf_n vdd 0 coilpa
rload rf_p rf_n 100

.control
option klu
* a looser pivot threshold: with the default, KLU stops at the first time step on some extracted arrays
option pivrel=0.1
* device bypass and a 4 ps step limit, as in top
option bypass=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) i(vsup)

* 36 periods
tran 2p 14.754098n 0 4p
wrdata circuit.txt v(rf_p) v(rf_n) i(vsup)
rusage tranpoints
rusage time
.endc
.end

coilpa at full code for one point of the rx sweep
* rx and cunit come as parameters, with the models and cells, from the sweep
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

* every cell enabled
ven en_on 0 {vdd}
ren0 en_on en0 1k
ren1 en_on en1 1k
ren2 en_on en2 1k
ren3 en_on en3 1k
ren4 en_on en4 1k
ren5 en_on en5 1k
ren6 en_on en6 1k
ren7 en_on en7 1k
ren8 en_on en8 1k
ren9 en_on en9 1k
ren10 en_on en10 1k
ren11 en_on en11 1k
ren12 en_on en12 1k
ren13 en_on en13 1k
ren14 en_on en14 1k
ren15 en_on en15 1k
ren16 en_on en16 1k
ren17 en_on en17 1k
ren18 en_on en18 1k
ren19 en_on en19 1k
ren20 en_on en20 1k
ren21 en_on en21 1k
ren22 en_on en22 1k
ren23 en_on en23 1k
ren24 en_on en24 1k
ren25 en_on en25 1k
ren26 en_on en26 1k
ren27 en_on en27 1k
ren28 en_on en28 1k
ren29 en_on en29 1k
ren30 en_on en30 1k
ren31 en_on en31 1k

xpa lo_in en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 rf_p rf_n vdd 0 coilpa rx={rx} cunit={cunit}
rload rf_p rf_n 100

.control
option klu
* a looser pivot threshold: with the default, KLU stops at the first time step on some extracted arrays
option pivrel=0.1
* device bypass: with a 4 ps step limit, pout, efficiency and supply power moved by under 0.1% against
* 2 ps without bypass at tt (array extracted), for a third of the cpu time
option bypass=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) i(vsup)

* 24 periods, the last 8 kept: the sweep runs at tt, where the supply settles within 16, and against 30
* periods no efficiency moved by more than 0.03 points; an 8 ps step limit, because the sweep reads
* efficiency alone, which moved by at most 0.06 points against 4 ps
tran 2p 9.836066n 6.5n 8p
wrdata wave.txt v(rf_p) v(rf_n) i(vsup)
rusage tranpoints
rusage time
.endc
.end

coilpa whole circuit at code 32 then code 16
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

* thermometer code: en0-en15 always on, en16-en31 switched between runs
ven_low en_low 0 {vdd}
ven_high en_high 0 {vdd}
ren0 en_low en0 1k
ren1 en_low en1 1k
ren2 en_low en2 1k
ren3 en_low en3 1k
ren4 en_low en4 1k
ren5 en_low en5 1k
ren6 en_low en6 1k
ren7 en_low en7 1k
ren8 en_low en8 1k
ren9 en_low en9 1k
ren10 en_low en10 1k
ren11 en_low en11 1k
ren12 en_low en12 1k
ren13 en_low en13 1k
ren14 en_low en14 1k
ren15 en_low en15 1k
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
* device bypass and a 4 ps step limit: pout, efficiency and supply power moved by under 0.1% against
* 2 ps without bypass at tt (array extracted), for a third of the cpu time
option bypass=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) i(vsup) i(v.xpa.vmon_lo) i(v.xpa.vmon_phase) i(v.xpa.vmon_gate) i(v.xpa.vmon_array_p) i(v.xpa.vmon_array_n)

* 32 periods, the last 8 kept: with 30 the supply current at ss_cold still moved 1.06% between the last two
* 4-period windows
tran 2p 13.11475n 9.836066n 4p
wrdata code32.txt v(rf_p) v(rf_n) i(vsup)
wrdata blocks32.txt i(v.xpa.vmon_lo) i(v.xpa.vmon_phase) i(v.xpa.vmon_gate) i(v.xpa.vmon_array_p) i(v.xpa.vmon_array_n)
rusage tranpoints
rusage time

alter ven_high dc=0
tran 2p 13.11475n 9.836066n 4p
wrdata code16.txt v(rf_p) v(rf_n) i(vsup)
rusage tranpoints
rusage time
.endc
.end

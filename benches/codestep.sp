coilpa whole circuit stepping code 16 to 32 and 32 to 0 through the enable registers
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

* code steps with 100 ps 10-90% edges, 0.37 and 0.71 of an lo period after an lo rising edge
* en16-en31 rise at 16.37 T (code 16 to 32), and every enable falls at 32.71 T (code 32 to 0).
ven_low en_low 0 pwl(0 {vdd} 13.40574n {vdd} 13.53074n 0)
ven_high en_high 0 pwl(0 0 6.70902n 0 6.83402n {vdd} 13.40574n {vdd} 13.53074n 0)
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
option bypass=1
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(vdd) v(xpa.xarray_p.xcell16.gp) v(xpa.xarray_p.xcell16.plate) v(xpa.xarray_p.xcell31.gp) v(xpa.xarray_p.xcell31.plate) v(xpa.xarray_n.xcell16.gp) v(xpa.xarray_n.xcell16.plate) v(xpa.xarray_n.xcell31.gp) v(xpa.xarray_n.xcell31.plate) @m.xpa.xarray_p.xcell16.xmps.msky130_fd_pr__pfet_01v8[id] @m.xpa.xarray_p.xcell16.xmns.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpa.xarray_p.xcell31.xmps.msky130_fd_pr__pfet_01v8[id] @m.xpa.xarray_p.xcell31.xmns.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpa.xarray_n.xcell16.xmps.msky130_fd_pr__pfet_01v8[id] @m.xpa.xarray_n.xcell16.xmns.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpa.xarray_n.xcell31.xmps.msky130_fd_pr__pfet_01v8[id] @m.xpa.xarray_n.xcell31.xmns.msky130_fd_pr__nfet_01v8_lvt[id]

* 45 periods: 16 at code 16, 16 at code 32, 13 at code 0
* a 4 ps largest step, as in top: against 2 ps it moved the shortest pulse by 0.0005 T and the crowbar charge by 2%
tran 2p 18.44262n 0 4p
let gp_p16 = v(xpa.xarray_p.xcell16.gp)
let plate_p16 = v(xpa.xarray_p.xcell16.plate)
let ip_p16 = @m.xpa.xarray_p.xcell16.xmps.msky130_fd_pr__pfet_01v8[id]
let in_p16 = @m.xpa.xarray_p.xcell16.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let gp_p31 = v(xpa.xarray_p.xcell31.gp)
let plate_p31 = v(xpa.xarray_p.xcell31.plate)
let ip_p31 = @m.xpa.xarray_p.xcell31.xmps.msky130_fd_pr__pfet_01v8[id]
let in_p31 = @m.xpa.xarray_p.xcell31.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let gp_n16 = v(xpa.xarray_n.xcell16.gp)
let plate_n16 = v(xpa.xarray_n.xcell16.plate)
let ip_n16 = @m.xpa.xarray_n.xcell16.xmps.msky130_fd_pr__pfet_01v8[id]
let in_n16 = @m.xpa.xarray_n.xcell16.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let gp_n31 = v(xpa.xarray_n.xcell31.gp)
let plate_n31 = v(xpa.xarray_n.xcell31.plate)
let ip_n31 = @m.xpa.xarray_n.xcell31.xmps.msky130_fd_pr__pfet_01v8[id]
let in_n31 = @m.xpa.xarray_n.xcell31.xmns.msky130_fd_pr__nfet_01v8_lvt[id]
let vdd_cell = v(vdd)
wrdata codestep.txt v(rf_p) v(rf_n) vdd_cell gp_p16 plate_p16 ip_p16 in_p16 gp_p31 plate_p31 ip_p31 in_p31 gp_n16 plate_n16 ip_n16 in_n16 gp_n31 plate_n31 ip_n31 in_n31
rusage tranpoints
rusage time
.endc
.end

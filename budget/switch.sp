switch drop against current, gates held on
.include corner.spice

* pmos from vdd with its gate at vss, nmos to vss with its gate at vdd
vps psource 0 {vdd}
vpg pgate 0 0
vpdrop psource pdrain 0
vng ngate 0 {vdd}
vndrop ndrain 0 0

* switches of the array's unit cell
XMPS pdrain pgate psource psource sky130_fd_pr__pfet_01v8 w=11.52 l=0.15 nf=4 ad=1.670 as=2.506 pd=12.68 ps=19.02   ; four 2.88 um fingers
* the nmos is two single-finger devices because magic extracts each finger as its own device, and a
* finger of 3 to 5 um falls in the low-vt bin that fails its parameter check at ff_cold
XMNS0 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66
XMNS1 ndrain ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.04 l=0.15 ad=0.5916 as=0.5916 pd=4.66 ps=4.66

.control
dc vpdrop 0 1.6 0.04
wrdata pmos.txt i(vpdrop)
dc vndrop 0 1.6 0.04
wrdata nmos.txt -i(vndrop)
.endc
.end

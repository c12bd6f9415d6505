switch drop against current, gates held on
.include corner.spice
.include switches.spice

* pmos from vdd with its gate at vss, nmos to vss with its gate at vdd
vps psource 0 {vdd}
vpg pgate 0 0
vpdrop psource pdrain 0
vng ngate 0 {vdd}
vndrop ndrain 0 0

.control
dc vpdrop 0 1.6 0.04
wrdata pmos.txt i(vpdrop)
dc vndrop 0 1.6 0.04
wrdata nmos.txt -i(vndrop)
.endc
.end

coilpa unit-capacitor mismatch: one side's 32 unit capacitors, each its own instance

* 1 V at 1 MHz across every unit, each returned through its own 0 V source
vdrive drive 0 dc 0 ac 1
xcu0 drive plate0 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu1 drive plate1 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu2 drive plate2 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu3 drive plate3 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu4 drive plate4 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu5 drive plate5 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu6 drive plate6 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu7 drive plate7 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu8 drive plate8 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu9 drive plate9 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu10 drive plate10 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu11 drive plate11 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu12 drive plate12 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu13 drive plate13 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu14 drive plate14 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu15 drive plate15 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu16 drive plate16 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu17 drive plate17 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu18 drive plate18 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu19 drive plate19 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu20 drive plate20 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu21 drive plate21 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu22 drive plate22 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu23 drive plate23 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu24 drive plate24 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu25 drive plate25 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu26 drive plate26 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu27 drive plate27 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu28 drive plate28 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu29 drive plate29 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu30 drive plate30 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
xcu31 drive plate31 sky130_fd_pr__cap_mim_m3_1 w=4.91 l=4.91
vplate0 plate0 0 0
vplate1 plate1 0 0
vplate2 plate2 0 0
vplate3 plate3 0 0
vplate4 plate4 0 0
vplate5 plate5 0 0
vplate6 plate6 0 0
vplate7 plate7 0 0
vplate8 plate8 0 0
vplate9 plate9 0 0
vplate10 plate10 0 0
vplate11 plate11 0 0
vplate12 plate12 0 0
vplate13 plate13 0 0
vplate14 plate14 0 0
vplate15 plate15 0 0
vplate16 plate16 0 0
vplate17 plate17 0 0
vplate18 plate18 0 0
vplate19 plate19 0 0
vplate20 plate20 0 0
vplate21 plate21 0 0
vplate22 plate22 0 0
vplate23 plate23 0 0
vplate24 plate24 0 0
vplate25 plate25 0 0
vplate26 plate26 0 0
vplate27 plate27 0 0
vplate28 plate28 0 0
vplate29 plate29 0 0
vplate30 plate30 0 0
vplate31 plate31 0 0

.control
ac lin 1 1meg 1meg
let caps = vector(32)
let caps[0] = imag(i(vplate0)) / (2 * pi * 1e6)
let caps[1] = imag(i(vplate1)) / (2 * pi * 1e6)
let caps[2] = imag(i(vplate2)) / (2 * pi * 1e6)
let caps[3] = imag(i(vplate3)) / (2 * pi * 1e6)
let caps[4] = imag(i(vplate4)) / (2 * pi * 1e6)
let caps[5] = imag(i(vplate5)) / (2 * pi * 1e6)
let caps[6] = imag(i(vplate6)) / (2 * pi * 1e6)
let caps[7] = imag(i(vplate7)) / (2 * pi * 1e6)
let caps[8] = imag(i(vplate8)) / (2 * pi * 1e6)
let caps[9] = imag(i(vplate9)) / (2 * pi * 1e6)
let caps[10] = imag(i(vplate10)) / (2 * pi * 1e6)
let caps[11] = imag(i(vplate11)) / (2 * pi * 1e6)
let caps[12] = imag(i(vplate12)) / (2 * pi * 1e6)
let caps[13] = imag(i(vplate13)) / (2 * pi * 1e6)
let caps[14] = imag(i(vplate14)) / (2 * pi * 1e6)
let caps[15] = imag(i(vplate15)) / (2 * pi * 1e6)
let caps[16] = imag(i(vplate16)) / (2 * pi * 1e6)
let caps[17] = imag(i(vplate17)) / (2 * pi * 1e6)
let caps[18] = imag(i(vplate18)) / (2 * pi * 1e6)
let caps[19] = imag(i(vplate19)) / (2 * pi * 1e6)
let caps[20] = imag(i(vplate20)) / (2 * pi * 1e6)
let caps[21] = imag(i(vplate21)) / (2 * pi * 1e6)
let caps[22] = imag(i(vplate22)) / (2 * pi * 1e6)
let caps[23] = imag(i(vplate23)) / (2 * pi * 1e6)
let caps[24] = imag(i(vplate24)) / (2 * pi * 1e6)
let caps[25] = imag(i(vplate25)) / (2 * pi * 1e6)
let caps[26] = imag(i(vplate26)) / (2 * pi * 1e6)
let caps[27] = imag(i(vplate27)) / (2 * pi * 1e6)
let caps[28] = imag(i(vplate28)) / (2 * pi * 1e6)
let caps[29] = imag(i(vplate29)) / (2 * pi * 1e6)
let caps[30] = imag(i(vplate30)) / (2 * pi * 1e6)
let caps[31] = imag(i(vplate31)) / (2 * pi * 1e6)
let cap_mean = mean(caps)
let cap_sigma = sqrt(mean((caps - cap_mean) * (caps - cap_mean)) * 32 / 31)
let cap_mean_ff = cap_mean * 1e15
let cap_sigma_pct = 100 * cap_sigma / cap_mean
echo "cap_mean_ff = $&cap_mean_ff"
echo "cap_sigma_pct = $&cap_sigma_pct"
.endc
.end

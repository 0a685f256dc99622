CITRA RC product of the kit's passives at a corner
* RF as drawn (500 ohm, 2.85 x 3.13 um of res_high_po) and a 100 x 100 um cap_mim_m3_1

Vr r 0 dc {vdd}
XR r 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.13
Vc c 0 dc 0 ac 1
XC c 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.control
op
let r_ohm = -v(r) / i(vr)
echo "r_ohm = $&r_ohm"
ac lin 1 1meg 1meg
let c_pf = mean(imag(-i(vc))) / (2 * pi * 1e6) * 1e12
let rc_ns = op1.r_ohm * c_pf * 1e-3
echo "c_pf = $&c_pf"
echo "rc_ns = $&rc_ns"
.endc
.end

* citra_vi_diff at the corner: ideal drive, outputs on ideal virtual grounds

.options klu=0
.param vcm=@VOCM@ ib=@IBIAS@

Vdd vdd 0 {vdd}
Iref ibias 0 {ib}
Vdp vinp 0 dc {vcm} ac 0.5
Vdn vinn 0 dc {vcm} ac -0.5
Vop ioutp 0 {vcm}
Von ioutn 0 {vcm}
XD vdd 0 vinp vinn ioutp ioutn ibias vdd 0 citra_vi_diff

.control
set wr_singlescale
set wr_vecnames
op
ac dec 40 10k 300meg
let iin = -i(vdp)
let vx = v(xd.x_p)
let vc = v(vinp) - v(xd.x_p)
let iout = -i(vop)
wrdata diff_ac.txt real(iin) imag(iin) real(vx) imag(vx) real(vc) imag(vc) real(iout) imag(iout)
.endc
.end

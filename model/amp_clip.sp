* @CELL@ at the corner: clipping in a resistive loop

.options klu=0
.param vcm=@VOCM@ ib=@IBIAS@ rin=@RIN@ rfb=@RFB@

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}

* INVERTING LOOP
* gain rfb/rin on each side; a 20 us ramp stands in for a DC sweep, which takes gmin stepping
* at every point under the HSPICE compatibility, and is slow against the loop
XS vdd 0 sinp sinn sop son vcm ibs vdd 0 @CELL@
Ibs ibs 0 {ib}
Vsweep swp vcm pwl(0 -0.5 2u -0.5 22u 0.5)
Esweep swn vcm swp vcm -1
Rsip swp sinp {rin}
Rsin swn sinn {rin}
Rsfp son sinp {rfb}
Rsfn sop sinn {rfb}

.control
set wr_singlescale
set wr_vecnames
tran 10n 22u 2u 10n
let vop = v(sop)
let vdiff = 2*v(swp, vcm)
wrdata @NAME@_clip.txt vop vdiff
.endc
.end

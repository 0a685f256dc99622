CITRA loop gains by two injections at each break
.include filter_loops.sp

.control
save v(outp) v(outn) v(main_p) v(main_n) v(own_p) v(own_n) v(outer_p) v(outer_n) v(biquad_p) v(biquad_n) i(vmain_p) i(vmain_n) i(vown_p) i(vown_n) i(vouter_p) i(vouter_n) v(boost) v(boost_load) i(vboost) v(cmm) v(cmm_load) i(vcmm) v(cmf) v(cmf_load) i(vcmf)
set wr_singlescale
set wr_vecnames

* differential breaks, voltage then current injection
alter @vmain_p[acmag] = 0.5
alter @vmain_n[acmag] = 0.5
alter @vmain_n[acphase] = 180
ac dec 40 1k 1G
alter @vmain_p[acmag] = 0
alter @vmain_n[acmag] = 0
alter @imain_p[acmag] = 0.5
alter @imain_n[acmag] = 0.5
alter @imain_n[acphase] = 180
ac dec 40 1k 1G
alter @imain_p[acmag] = 0
alter @imain_n[acmag] = 0
alter @vown_p[acmag] = 0.5
alter @vown_n[acmag] = 0.5
alter @vown_n[acphase] = 180
ac dec 40 1k 1G
alter @vown_p[acmag] = 0
alter @vown_n[acmag] = 0
alter @iown_p[acmag] = 0.5
alter @iown_n[acmag] = 0.5
alter @iown_n[acphase] = 180
ac dec 40 1k 1G
alter @iown_p[acmag] = 0
alter @iown_n[acmag] = 0
alter @vouter_p[acmag] = 0.5
alter @vouter_n[acmag] = 0.5
alter @vouter_n[acphase] = 180
ac dec 40 1k 1G
alter @vouter_p[acmag] = 0
alter @vouter_n[acmag] = 0
alter @iouter_p[acmag] = 0.5
alter @iouter_n[acmag] = 0.5
alter @iouter_n[acphase] = 180
ac dec 40 1k 1G
alter @iouter_p[acmag] = 0
alter @iouter_n[acmag] = 0
* gain-boost loop, one side
alter @vboost[acmag] = 1
ac dec 40 1k 1G
alter @vboost[acmag] = 0
alter @iboost[acmag] = 1
ac dec 40 1k 1G
alter @iboost[acmag] = 0

* common-mode loops, one break each
alter @vcmm[acmag] = 1
ac dec 40 1k 1G
alter @vcmm[acmag] = 0
alter @icmm[acmag] = 1
ac dec 40 1k 1G
alter @icmm[acmag] = 0
alter @vcmf[acmag] = 1
ac dec 40 1k 1G
alter @vcmf[acmag] = 0
alter @icmf[acmag] = 1
ac dec 40 1k 1G
alter @icmf[acmag] = 0

* plots ac1 to ac12: voltage then current injection at main, own, outer, boost and the two CM breaks
let main_va = ac1.v(main_p) - ac1.v(main_n)
let main_vb = ac1.v(outp) - ac1.v(outn)
let main_ia = ac2.i(vmain_p) - ac2.i(vmain_n)
let main_ib = 1 - main_ia
let own_va = ac3.v(biquad_p) - ac3.v(biquad_n)
let own_vb = ac3.v(own_p) - ac3.v(own_n)
let own_ia = ac4.i(vown_p) - ac4.i(vown_n)
let own_ib = 1 - own_ia
let outer_va = ac5.v(biquad_p) - ac5.v(biquad_n)
let outer_vb = ac5.v(outer_p) - ac5.v(outer_n)
let outer_ia = ac6.i(vouter_p) - ac6.i(vouter_n)
let outer_ib = 1 - outer_ia

let boost_va = ac7.v(boost)
let boost_vb = ac7.v(boost_load)
let boost_ia = ac8.i(vboost)
let boost_ib = 1 - boost_ia
let cmm_va = ac9.v(cmm)
let cmm_vb = ac9.v(cmm_load)
let cmm_ia = ac10.i(vcmm)
let cmm_ib = 1 - cmm_ia
let cmf_va = ac11.v(cmf)
let cmf_vb = ac11.v(cmf_load)
let cmf_ia = ac12.i(vcmf)
let cmf_ib = 1 - cmf_ia
* closed-loop kick: every loop closed, the response must die away
save v(outp) v(outn) v(biquad_p) v(biquad_n)
tran 1n 2u 0 1n
let kick_diff = v(outp) - v(outn)
let kick_cm = (v(outp) + v(outn)) / 2
let kick_biquad = v(biquad_p) - v(biquad_n)
let kick_biquad_cm = (v(biquad_p) + v(biquad_n)) / 2
wrdata stb_kick.txt kick_diff kick_cm kick_biquad kick_biquad_cm
setplot ac12

wrdata stb.txt real(main_va) imag(main_va) real(main_vb) imag(main_vb) real(main_ia) imag(main_ia) real(main_ib) imag(main_ib) real(own_va) imag(own_va) real(own_vb) imag(own_vb) real(own_ia) imag(own_ia) real(own_ib) imag(own_ib) real(outer_va) imag(outer_va) real(outer_vb) imag(outer_vb) real(outer_ia) imag(outer_ia) real(outer_ib) imag(outer_ib) real(boost_va) imag(boost_va) real(boost_vb) imag(boost_vb) real(boost_ia) imag(boost_ia) real(boost_ib) imag(boost_ib) real(cmm_va) imag(cmm_va) real(cmm_vb) imag(cmm_vb) real(cmm_ia) imag(cmm_ia) real(cmm_ib) imag(cmm_ib) real(cmf_va) imag(cmf_va) real(cmf_vb) imag(cmf_vb) real(cmf_ia) imag(cmf_ia) real(cmf_ib) imag(cmf_ib)
.endc
.end

* V-I differentiator block bench
.include ../../build/stb/citra_vi_diff_boost.spice
.options klu=0
.param vcm = {0.25 * vdd}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vdd_loop vdd_loop 0 {vdd}
Vocm vocm 0 {vcm}
Iref ibias 0 PWL(0 50u 4u 50u 4.001u 0)
Iref_loop ibias_loop 0 PWL(0 50u 4u 50u 4.001u 0)
Ven bias_en 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
Vrst cm_rst 0 0

* DRIVE
* the feedback amplifier as a 50 ohm source, noiseless so that only the cell is counted
Vdp dp 0 DC {vcm} AC 0.5 SIN({vcm} 0 6meg)
Vdn dn 0 DC {vcm} AC -0.5 SIN({vcm} 0 6meg 0 0 180)
* 20 mV for 20 ns on one side kicks the closed boost loop
Vkick dk dp dc 0 pulse(0 0 100n 1n 1n 20n 10)
Rsp dk sp 50 noisy=0
Rsn dn sn 50 noisy=0
Vcp sp vinp 0
Vcn sn vinn 0

* DEVICE
XDUT vdd 0 vinp vinn ioutp ioutn ibias bias_en cm_rst citra_vi_diff

* VIRTUAL GROUND
Vsp tp ioutp 0
Vsn tn ioutn 0
Rlp tp vocm 50 noisy=0
Rln tn vocm 50 noisy=0
Clp tp 0 15p
Cln tn 0 15p
Hout nout 0 Vsp 1

* BOOST LOOP
* A copy of the cell with the first boost stage's output a_p split from the Mpb and Mpc
* gates, in the same source and load, for the two injections.
Rsp_loop vocm lvinp 50 noisy=0
Rsn_loop vocm lvinn 50 noisy=0
XLOOP vdd_loop 0 lvinp lvinn loutp loutn ibias_loop bias_en cm_rst boost boost_load citra_vi_diff_boost
Vboost boost_load boost dc 0 ac 0
Iboost 0 boost_load dc 0 ac 0
Rlp_loop loutp vocm 50 noisy=0
Rln_loop loutn vocm 50 noisy=0
Clp_loop loutp 0 15p
Cln_loop loutn 0 15p

.control
set wr_singlescale
set wr_vecnames
op
let vcmv = v(vocm)
set vcms = "$&vcmv"
show m : id vgs vds vth vdsat gm > op.txt
print v(xdut.x_p) v(xdut.a_p) v(xdut.gn_p) v(xdut.gp_p) v(xdut.q_p) v(xdut.gh_p) v(ibias) v(ioutp) >> op.txt
let i_vdd_ma = -i(vdd) * 1e3
let out_dc_ua = i(vsp) * 1e6
echo "i_vdd_ma = $&i_vdd_ma"
echo "out_dc_ua = $&out_dc_ua"

* SMALL SIGNAL
ac dec 40 10k 300meg
* C_M is what the cell presents at 100 kHz, its MIMs and the wiring between their plates, so
* that it follows the corner and a retune. The bottom plate's 1% to ground counts in it too.
let w = 2 * pi * frequency
let cm_in = imag(i(vcp) / (v(vinp) - v(xdut.x_p))) / w * 1e12
meas ac cm_pf find cm_in at=100k
let cm = cm_pf * 1e-12
let zx = mag(v(xdut.x_p) / i(vcp))
let zx_band = zx * (frequency ge 100k) * (frequency le 6meg)
let zx_max_ohm = vecmax(zx_band)
let yratio = i(vsp) / v(vinp) / (2 * j(w) * cm)
let yerr = 100 * mag(yratio - 1)
let ymag = db(yratio)
let yphase = 180 / pi * cph(yratio)
let gain = mag(i(vsp)) / mag(w * cm * v(vinp))
meas ac zx_6mhz_ohm find zx at=6meg
meas ac zx_30mhz_ohm find zx at=30meg
meas ac yerr_6mhz_pct find yerr at=6meg
meas ac ymag_6mhz_db find ymag at=6meg
meas ac yphase_6mhz_deg find yphase at=6meg
meas ac gain_1mhz find gain at=1meg
echo "zx_max_ohm = $&zx_max_ohm"

* boost loop: voltage, then current injection
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vboost[acmag] = 1
ac dec 40 10k 3g
let boost_va = v(boost)
let boost_vb = v(boost_load)
wrdata boost_v.txt real(boost_va) imag(boost_va) real(boost_vb) imag(boost_vb)
alter @vboost[acmag] = 0
alter @iboost[acmag] = 1
ac dec 40 10k 3g
let boost_ia = i(vboost)
let boost_ib = 1 - boost_ia
wrdata boost_i.txt real(boost_ia) imag(boost_ia) real(boost_ib) imag(boost_ib)
alter @iboost[acmag] = 0
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5

* CLOSED-LOOP KICK
alter @vkick[pulse] = [ 0 20m 100n 1n 1n 20n 10 ]
tran 0.2n 1.2u 0 0.2n
let kick_x = v(xdut.x_p)
let kick_out = i(vsp)
wrdata kick.txt kick_x kick_out
alter @vkick[pulse] = [ 0 0 100n 1n 1n 20n 10 ]

* The cell's own sign-off configuration sets ac_only, since its row needs the small-signal
* figures alone and the transients below take most of the run on the extracted netlist.
if $?ac_only
  echo "ac_only: noise, compression and power-down not run"
else
  * NOISE
  noise v(nout) vdp dec 1 1meg 10meg
  setplot previous
  let in_1mhz_pa = onoise_spectrum[0] * 1e12
  echo "in_1mhz_pa = $&in_1mhz_pa"

  * LARGE SIGNAL AT 6 MHZ
  * compression of the fundamental against the smallest drive
  set ipeak_comp = 0
  set g0 = 0
  foreach amp 0.04 0.1 0.14 0.17 0.2
    alter @vdp[sin] = [ $vcms $amp 6e6 ]
    alter @vdn[sin] = [ $vcms $amp 6e6 0 0 180 ]
    tran 1n 3u 2u
    linearize i(vsp)
    let w6 = 2 * pi * 6e6
    let y = i(vsp) - mean(i(vsp))
    let a1 = 2 * mean(y * cos(w6 * time))
    let b1 = 2 * mean(y * sin(w6 * time))
    let fund_ua = sqrt(a1^2 + b1^2) * 1e6
    if $g0 = 0
      let g0v = fund_ua / $amp
      set g0 = "$&g0v"
    end
    let comp = fund_ua / ($amp * $g0)
    if comp > 0.944
      set ipeak_comp = "$&fund_ua"
    end
    destroy
  end
  echo "ipeak_comp_ua = $ipeak_comp"

  * POWER-DOWN
  alter @vdp[sin] = [ $vcms 0 6e6 ]
  alter @vdn[sin] = [ $vcms 0 6e6 0 0 180 ]
  tran 10n 8u
  meas tran ipd avg i(vdd) from=7u to=8u
  let pd_leak_ua = -ipd * 1e6
  echo "pd_leak_ua = $&pd_leak_ua"
end
.endc
.end

* Main amplifier in its TIA surroundings
.include ../common.sp
.include ../../cells/citra_biquad.spice
.include ../../cells/citra_tia.spice
.include ../../build/stb/citra_ota_main_cm.spice

.options klu=0
.param vcm={0.25*vdd}

* OPERATING STATE
* t_en is the rise of bias_en. The macro leaves power-down 0.1 us earlier, the next stage's
* bias node ramps from its rail to 0.7 V between 50 ns and 550 ns after that, cm_rst falls
* 1.25 us after bias_en, the output clamp opens 0.5 us later and ready follows 0.5 us after it.
.param en0=1.8 en1=1.8 rst0=0 clamp0=0 iref0=50u iref1=50u far0=0.7
.param t_en=1u t_rel=2.25u t_open=2.75u
* injections: dm voltage, dmi current, cmv and cmi at the CM break, vin open-loop source
.param dm=0 dmi=0 cmv=0 cmi=0 vin=0 ramp=0

* SURROUNDINGS
* RF || CF with the clamp, the next stage, and the biquad as the filter has them. A working
* biquad loads the outputs, because above its own crossover its summing nodes are no virtual
* ground: Cx then meets C2 and the feedback amplifier's input, not vss. The biquad drives a
* differentiator whose outputs return to vocm, so the filter's active path stays open and the
* loop is the amplifier's own. A second differentiator, inputs at vocm, hangs on the inputs.
.subckt surroundings vdd inp inn outp outn vcm bias_en cm_rst clamp far i0=50u i1=50u
Xnetwork vdd 0 inp inn outp outn clamp citra_tia_network
Xbiquad vdd 0 outn outp bqp bqn vocmf ibiasf bias_en cm_rst citra_biquad
Rvocmf vcm vocmf 40k
Cvocmf vocmf 0 3.2p
Ireff ibiasf 0 pwl(0 {i0} {t_en} {i0} {t_en+1n} {i1})
Xiso 0 bqp bqn iqp iqn citra_isolation
Xdiffq vdd 0 iqp iqn vcm vcm ibiasq bias_en cm_rst citra_vi_diff
Irefq ibiasq 0 pwl(0 {i0} {t_en} {i0} {t_en+1n} {i1})
Xdiff vdd 0 vcm vcm inp inn ibiasd bias_en cm_rst citra_vi_diff
Irefd ibiasd 0 pwl(0 {i0} {t_en} {i0} {t_en+1n} {i1})
Xloadp outp far bench_load
Xloadn outn far bench_load
Rsource inp inn 1Meg
.ends surroundings

* SUPPLIES AND CONTROLS
* vdda feeds the amplifier under test alone
Vsa vdda 0 {vdd}
Vsb vddb 0 {vdd}
Vsc vddc 0 {vdd}
Vcm vcm_ref 0 {vcm}
Vfar n07 0 pwl(0 {far0} {t_en-50n} {far0} {t_en+450n} 0.7)
Vocm_src vocm_s 0 {vcm}
Rvocm vocm_s vocm 40k
Cvocm vocm 0 3.2p
Ven bias_en 0 pwl(0 {en0} {t_en} {en0} {t_en+1n} {en1})
Vrst cm_rst 0 pwl(0 {rst0} {t_rel} {rst0} {t_rel+1n} 0)
Vclamp clamp 0 pwl(0 {clamp0} {t_open} {clamp0} {t_open+1n} 0)
Iref ibias 0 pwl(0 {iref0} {t_en} {iref0} {t_en+1n} {iref1})

* AMPLIFIER IN THE FILTER
XA vdda 0 inp inn ap an vocm ibias bias_en cm_rst citra_ota_main
Xaround vddc inp inn op on vcm_ref bias_en cm_rst clamp n07 surroundings i0={iref0} i1={iref1}

* loop break at the output pins, network side positive
Vbp op ap dc 0 ac {dm/2}
Vbn on an dc 0 ac {-dm/2}
Ibp 0 op dc 0 ac {dmi/2}
Ibn 0 on dc 0 ac {-dmi/2}

* COMMON-MODE BREAK
* A second copy in the same surroundings, built by make with the sense net split ahead of the
* error pair's gate, as the stb bench breaks it
XC vddc 0 cinp cinn cop con vocm ibiasc bias_en cm_rst cmm cmm_load citra_ota_main_cm
Xcaround vddc cinp cinn cop con vcm_ref bias_en cm_rst clamp n07 surroundings i0={iref0} i1={iref1}
Irefc ibiasc 0 pwl(0 {iref0} {t_en} {iref0} {t_en+1n} {iref1})
Vcmm cmm_load cmm dc 0 ac {cmv}
Icmm 0 cmm_load dc 0 ac {cmi}

* OPEN-LOOP COPY
* Inputs driven at vocm, the network's far ends on vcm_ref, the same loads on the outputs
XB vddb 0 binp binn bop bon vocmb ibiasb vddb 0 citra_ota_main
Rvocmb vcm_ref vocmb 40k
Cvocmb vocmb 0 3.2p
Irefb ibiasb 0 50u
Vinp binp bramp dc 0 ac {vin}
Vramp bramp vcm_ref pwl(0 {-ramp} 100u {-ramp} 1.1m {ramp})
Vinn binn vcm_ref dc 0
Xbaround vddc vcm_ref vcm_ref bop bon vcm_ref vddc 0 0 n07b surroundings
Vn07b n07b 0 0.7

.nodeset v(ap)=0.45 v(an)=0.45 v(inp)=0.45 v(inn)=0.45 v(bop)=0.45 v(bon)=0.45 v(cop)=0.45 v(con)=0.45 v(cinp)=0.45 v(cinn)=0.45

.control
set noaskquit

* OPERATING POINT
op
let i_vdd_ma = -i(vsa)*1000
let out_cm_mv = ((v(ap)+v(an))/2 - v(vocm))*1000
let vsupply = v(vdda)
set vsup = "$&vsupply"
echo "i_vdd_ma = $&i_vdd_ma"
echo "out_cm_mv = $&out_cm_mv"
print v(ap) v(an) v(inp) v(inn) v(vocm) v(xa.tail) v(xa.cp) v(xa.x1p) v(xa.x1n) v(xa.gpp) v(xa.gab) v(xa.gcm) v(xa.slp) v(xa.sense) v(xa.etail_s) v(xa.etail_r) > op.txt
show m.xa.xmb.msky130_fd_pr__pfet_01v8 m.xa.xmtail.msky130_fd_pr__pfet_01v8 m.xa.xmin_p.msky130_fd_pr__pfet_01v8 m.xa.xmin_n.msky130_fd_pr__pfet_01v8 m.xa.xmcas_p.msky130_fd_pr__pfet_01v8 m.xa.xmcas_n.msky130_fd_pr__pfet_01v8 m.xa.xmbl_p.msky130_fd_pr__pfet_01v8 m.xa.xmbl_n.msky130_fd_pr__pfet_01v8 m.xa.xmsrc_p.msky130_fd_pr__pfet_01v8 m.xa.xmsrc_n.msky130_fd_pr__pfet_01v8 m.xa.xmab_s.msky130_fd_pr__pfet_01v8 m.xa.xmab_pd.msky130_fd_pr__pfet_01v8 m.xa.xme_tail_s.msky130_fd_pr__pfet_01v8 m.xa.xme_tail_r.msky130_fd_pr__pfet_01v8 m.xa.xme_s.msky130_fd_pr__pfet_01v8 m.xa.xme_r.msky130_fd_pr__pfet_01v8 m.xa.xmld_p.msky130_fd_pr__nfet_01v8 m.xa.xmld_n.msky130_fd_pr__nfet_01v8 m.xa.xmo_p.msky130_fd_pr__nfet_01v8 m.xa.xmo_n.msky130_fd_pr__nfet_01v8 m.xa.xmab_nd.msky130_fd_pr__nfet_01v8 m.xa.xmab_ns.msky130_fd_pr__nfet_01v8 m.xa.xme_d.msky130_fd_pr__nfet_01v8 m.xa.xme_dd.msky130_fd_pr__nfet_01v8 : id vgs vds vdsat gm gds >> op.txt
let gm_n = @m.xa.xmo_p.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xa.xmsrc_p.msky130_fd_pr__pfet_01v8[gm]

* smallest distance above Vdsat over the devices that must saturate
let sat_margin_mv = 1000
foreach dev xmb xmtail xmin_p xmin_n xmcas_p xmcas_n xmbl_p xmbl_n xmsrc_p xmsrc_n xmab_s xmab_pd xme_tail_s xme_tail_r xme_s xme_r
  let marg = abs(@m.xa.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xa.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  if marg*1000 < sat_margin_mv
    let sat_margin_mv = marg*1000
  end
end
foreach dev xmld_p xmld_n xmo_p xmo_n xmab_nd xmab_ns xme_d xme_dd
  let marg = abs(@m.xa.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xa.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  if marg*1000 < sat_margin_mv
    let sat_margin_mv = marg*1000
  end
end
echo "sat_margin_mv = $&sat_margin_mv"

* LOOP GAIN
* Differential loop by Middlebrook's two injections at the output pins of the amplifier, the
* CM loop by the same two at the split sense net of the second copy.
alterparam dm=1
alterparam vin=1
reset
ac dec 40 10 1e9
alterparam dm=0
alterparam vin=0
alterparam dmi=1
reset
ac dec 40 10 1e9
alterparam dmi=0
alterparam cmv=1
reset
ac dec 40 10 1e9
alterparam cmv=0
alterparam cmi=1
reset
ac dec 40 10 1e9
alterparam cmi=0
let tv = -(ac1.v(ap)-ac1.v(an))/(ac1.v(op)-ac1.v(on))
let ia = ac2.i(vbp)-ac2.i(vbn)
let ti = ia/(1-ia)
let tdm = (tv*ti-1)/(tv+ti+2)
let tvc = -ac3.v(cmm)/ac3.v(cmm_load)
let iac = ac4.i(vcmm)
let tic = iac/(1-iac)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let aol = ac1.v(bop)-ac1.v(bon)
let freq = ac1.frequency

* phase margin: smallest distance from 180 deg over every unity crossing
* gain margin: smallest distance below unity where T crosses the negative real axis
let which = 0
while which < 2
  if which = 0
    let tt = tdm
  else
    let tt = tcm
  end
  let mag = abs(tt)
  let ph = cph(tt)*180/pi
  let re = real(tt)
  let im = imag(tt)
  let n = length(mag)
  let pm = 999
  let gmar = 99
  let k = 1
  while k < n
    let up = mag[k-1] - 1
    let dn = mag[k] - 1
    if up*dn <= 0
      let frac = up/(up-dn)
      let phx = ph[k-1] + frac*(ph[k]-ph[k-1])
      let phw = phx - 360*floor((phx + 180)/360)
      let pmk = 180 - abs(phw)
      if pmk < pm
        let pm = pmk
      end
    end
    if im[k-1]*im[k] < 0
      let frac = im[k-1]/(im[k-1]-im[k])
      let rex = re[k-1] + frac*(re[k]-re[k-1])
      if rex < 0
        if rex > -1
          let gmk = -20*log10(-rex)
          if gmk < gmar
            let gmar = gmk
          end
        end
      end
    end
    let k = k + 1
  end
  if which = 0
    let pm_diff_deg = pm
    let gm_diff_db = gmar
  else
    let pm_cm_deg = pm
  end
  let which = which + 1
end
let cm_dc_gain = abs(tcm[0])
echo "pm_diff_deg = $&pm_diff_deg"
echo "gm_diff_db = $&gm_diff_db"
echo "pm_cm_deg = $&pm_cm_deg"
echo "cm_dc_gain = $&cm_dc_gain"

* output transconductance: the NMOS, and the PMOS through its coupling capacitor at 20 MHz
let couple = abs(ac1.v(xa.gpp)/ac1.v(xa.x1p))
meas ac couple20 find couple at=20e6
let gm_out_ms = (op1.gm_n + op1.gm_p*couple20)*1000
echo "gm_out_ms = $&gm_out_ms"

* unity crossings, dc gain and gbw of the open-loop copy
let amag = abs(aol)
let dc_gain_db = db(amag[0])
let n = length(amag)
let k = 1
let ugf_diff_mhz = 0
let ugf_cm_mhz = 0
let mdm = abs(tdm)
let mcm = abs(tcm)
while k < n
  if mdm[k-1] >= 1
    if mdm[k] < 1
      let ugf_diff_mhz = freq[k]/1e6
    end
  end
  if mcm[k-1] >= 1
    if mcm[k] < 1
      let ugf_cm_mhz = freq[k]/1e6
    end
  end
  let k = k + 1
end
* GBW as gain times frequency at 1 MHz, on the 20 dB per decade slope
let gbw_mhz = amag[200]
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"

* OUTPUT IMPEDANCE IN THE LOOP
* Output voltage over the part of the test current that enters the amplifier's pins
let zamp = abs((ac2.v(ap)-ac2.v(an))/(ac2.i(vbp)-ac2.i(vbn)))
meas ac zout20 find zamp at=20e6
let zout_20mhz_ohm = zout20
let zout_max_ohm = 0
let k = 0
while k < n
  if freq[k] >= 6e6
    if freq[k] <= 30e6
      if zamp[k] > zout_max_ohm
        let zout_max_ohm = zamp[k]
      end
    end
  end
  let k = k + 1
end
echo "zout_20mhz_ohm = $&zout_20mhz_ohm"
echo "zout_max_ohm = $&zout_max_ohm"

* NOISE
alterparam vin=1
reset
noise v(bop,bon) vinp dec 10 1e5 1e7
setplot previous
let en = inoise_spectrum
let en_1mhz_nv = en[10]*1e9
echo "en_1mhz_nv = $&en_1mhz_nv"

* POWER-DOWN LEAKAGE
alterparam vin=0
alterparam en0=0
alterparam en1=0
alterparam iref0=0
alterparam iref1=0
reset
tran 10n 2u
meas tran leak_avg avg i(vsa) from=1u to=2u
let pd_leak_ua = -leak_avg*1e6
echo "pd_leak_ua = $&pd_leak_ua"

* OUTPUT SWING
* A 1 ms ramp of the open-loop copy's differential input stands in for a DC sweep, which
* takes about 40 s a point in this deck. The ramp is slow against the copy's dominant pole:
* a falling ramp gives the same limits within 10 mV. The limits are the single-ended outputs
* where the incremental gain has fallen to half of its largest value.
alterparam en0=1.8
alterparam en1=1.8
alterparam iref0=50u
alterparam iref1=50u
alterparam ramp=1m
reset
tran 1u 1.1m 100u 1u
linearize v(bop) v(binp) v(binn)
let vout = v(bop)
let gse = abs(deriv(vout)/deriv(v(binp)-v(binn)))
let nd = length(gse)
let gpeak = 0
let kpeak = 0
let k = 5
while k < nd - 5
  if gse[k] > gpeak
    let gpeak = gse[k]
    let kpeak = k
  end
  let k = k + 1
end
let k = kpeak
while k < nd - 1
  if gse[k] < gpeak/2
    break
  end
  let k = k + 1
end
let vout_max_v = vout[k]
let k = kpeak
while k > 0
  if gse[k] < gpeak/2
    break
  end
  let k = k - 1
end
let vout_min_v = vout[k]
echo "vout_max_v = $&vout_max_v"
echo "vout_min_v = $&vout_min_v"
alterparam ramp=0

* COMMON-MODE RESET FROM THE RAILS
* Outputs, inputs and the far ends of the loads start at one rail in power-down. The error
* is taken at ready against the settled value.
alterparam en0=0
alterparam en1=1.8
alterparam iref0=0
alterparam iref1=50u
alterparam rst0=1.8
alterparam clamp0=1.8
alterparam far0=$vsup
reset
tran 5n 8u
let ocm = (v(ap)+v(an))/2
meas tran cm_hi_ready find ocm at=3.25u
meas tran cm_hi_end find ocm at=8u
let cmrst_err_high_mv = (cm_hi_ready-cm_hi_end)*1000
echo "cmrst_err_high_mv = $&cmrst_err_high_mv"
alterparam far0=0
reset
tran 5n 8u
let ocm = (v(ap)+v(an))/2
meas tran cm_lo_ready find ocm at=3.25u
meas tran cm_lo_end find ocm at=8u
let cmrst_err_low_mv = (cm_lo_ready-cm_lo_end)*1000
echo "cmrst_err_low_mv = $&cmrst_err_low_mv"
.endc

.end

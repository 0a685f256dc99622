* Feedback amplifier in the biquad's own loop, loaded through the filter's cells
.include ../common.sp
.include ../../cells/citra_biquad.spice
.include ../../cells/citra_tia.spice
.include ../../build/stb/citra_ota_fb_cm.spice

.options klu=0
.param vcm={0.25*vdd}

* OPERATING STATE
* t_en is the rise of bias_en for every block. The next stage's bias node ramps from far0 to
* 0.7 V around it, cm_rst falls 1.25 us after bias_en, the main amplifier's output clamp opens
* 0.5 us later and ready follows 0.5 us after that.
.param en0={vdd} en1={vdd} rst0=0 clamp0=0 iref0=50u iref1=50u far0=0.7
.param t_en=1u t_rel=2.25u t_open=2.75u
* injections: dm voltage, dmi current, vin open-loop source, cmv and cmi at the CM break
.param dm=0 dmi=0 vin=0 cmv=0 cmi=0
* open-loop copy: rfb in its DC feedback, rdc to its DC input source; on powers all but that copy
.param rfb=1m rdc=1G on=1

* SUPPLIES AND CONTROLS
Vsa vdda 0 {vdd*on}
Vsb vddb 0 {vdd*on}
Vso vddo 0 {vdd}
Vcm vcm_ref 0 {vcm}
Rvocm vcm_ref vocm 40k
Rvocm_main vcm_ref vocm_main 40k
Ven bias_en 0 pwl(0 {en0} {t_en} {en0} {t_en+1n} {en1})
Vrst cm_rst 0 pwl(0 {rst0} {t_rel} {rst0} {t_rel+1n} 0)
Vclamp clamp 0 pwl(0 {clamp0} {t_open} {clamp0} {t_open+1n} 0)
Vnext next 0 pwl(0 {far0} {t_en-50n} {far0} {t_en+450n} 0.7)
Iref ibias 0 pwl(0 {iref0} {t_en} {iref0} {t_en+1n} {iref1})
Iref_main ib_main 0 pwl(0 {iref0} {t_en} {iref0} {t_en+1n} {iref1})
Iref_diff ib_diff 0 pwl(0 {iref0} {t_en} {iref0} {t_en+1n} {iref1})
Vnext_on next_on 0 0.7

* AMPLIFIER IN THE FILTER
* The amplifier's outn is the biquad's outp, as in citra_biquad.
XA vdda 0 sump sumn ap an vocm ibias bias_en cm_rst citra_ota_fb

* loop break at the output pins, network side positive
Vbp op ap dc 0 ac {dm/2}
Vbn on an dc 0 ac {-dm/2}
Ibp 0 op dc 0 ac {dmi/2}
Ibn 0 on dc 0 ac {-dmi/2}

* DRIVE AND LOADS
* The biquad's input is a main amplifier closed in its own RF || CF, so the source impedance
* is the filter's. The differentiator hangs on the outputs through the isolation resistors.
* Its outputs go to vocm through 25 ohm, about the main amplifier's virtual ground near 6 MHz,
* which leaves the outer loop open and only the biquad's own loop closed.
Xmain vddb 0 minp minn moutp moutn vocm_main ib_main bias_en cm_rst citra_ota_main
Xtia vddb 0 minp minn moutp moutn clamp citra_tia_network
Rsource minp minn 1Meg
Xloadp moutp next bench_load
Xloadn moutn next bench_load
Xnetwork 0 moutn moutp sump sumn on op citra_biquad_network
Xiso 0 on op ion iop citra_isolation
Xdiff vddb 0 ion iop dp dn ib_diff bias_en cm_rst citra_vi_diff
Rdp dp vcm_ref 25
Rdn dn vcm_ref 25
Cbiquad_p_wire on 0 100f
Cbiquad_n_wire op 0 100f

* OPEN-LOOP COPY
* The same cells load it. DC feedback runs through 1 kH and the inputs are AC-grounded
* through 1 F. For the DC sweep rfb opens the feedback and rdc ties the inputs to vsweep.
XB vddo 0 binp binn bop bon vocmb ibiasb vddo 0 citra_ota_fb
Rvocmb vcm_ref vocmb 40k
Irefb ibiasb 0 50u
Lfp bop fbp 1k
Rfbp fbp binn {rfb}
Lfn bon fbn 1k
Rfbn fbn binp {rfb}
Csp binp sp 1
Csn binn vcm_ref 1
Vol sp vcm_ref dc 0 ac {vin}
Rdcp binp dcp {rdc}
Rdcn binn vcm_ref {rdc}
Vsweep dcp vcm_ref dc 0

Xmainb vddo 0 bminp bminn bmoutp bmoutn vocm_main ibmainb vddo 0 citra_ota_main
Xtiab vddo 0 bminp bminn bmoutp bmoutn 0 citra_tia_network
Imainb ibmainb 0 50u
Rsourceb bminp bminn 1Meg
Xloadbp bmoutp next_on bench_load
Xloadbn bmoutn next_on bench_load
Xnetworkb 0 bmoutn bmoutp bsump bsumn bon bop citra_biquad_network
Xisob 0 bon bop bion biop citra_isolation
Xdiffb vddo 0 bion biop bdp bdn ibdiffb vddo 0 citra_vi_diff
Idiffb ibdiffb 0 50u
Rbdp bdp vcm_ref 25
Rbdn bdn vcm_ref 25
Cbiquadb_p_wire bon 0 100f
Cbiquadb_n_wire bop 0 100f

* COMMON-MODE LOOP COPY
* The biquad as above, with the amplifier's CM loop broken at the error pair's gate in the
* copy of the cell that make writes for the stb bench
XC vddb 0 csump csumn cap can vocmc ibiasc vddb 0 cmf cmf_load citra_ota_fb_cm
Vcmf cmf_load cmf dc 0 ac {cmv}
Icmf 0 cmf_load dc 0 ac {cmi}
Rvocmc vcm_ref vocmc 40k
Irefc ibiasc 0 {50u*on}
Xmainc vddb 0 cminp cminn cmoutp cmoutn vocm_main ibmainc vddb 0 citra_ota_main
Xtiac vddb 0 cminp cminn cmoutp cmoutn 0 citra_tia_network
Imainc ibmainc 0 {50u*on}
Rsourcec cminp cminn 1Meg
Xloadcp cmoutp next_on bench_load
Xloadcn cmoutn next_on bench_load
Xnetworkc 0 cmoutn cmoutp csump csumn can cap citra_biquad_network
Xisoc 0 can cap cion ciop citra_isolation
Xdiffc vddb 0 cion ciop cdp cdn ibdiffc vddb 0 citra_vi_diff
Idiffc ibdiffc 0 {50u*on}
Rcdp cdp vcm_ref 25
Rcdn cdn vcm_ref 25
Cbiquadc_p_wire can 0 100f
Cbiquadc_n_wire cap 0 100f

.nodeset v(ap)=0.45 v(an)=0.45 v(sump)=0.45 v(sumn)=0.45 v(bop)=0.45 v(bon)=0.45 v(binp)=0.45 v(binn)=0.45 v(cap)=0.45 v(can)=0.45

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
let gm_n = @m.xa.xmo_p.msky130_fd_pr__nfet_01v8[gm]
let gm_p = @m.xa.xmsrc_p.msky130_fd_pr__pfet_01v8[gm]
set gm_nmos = "$&gm_n"
set gm_pmos = "$&gm_p"
print v(ap) v(an) v(sump) v(sumn) v(vocm) v(xa.tail) v(xa.cp) v(xa.x1p) v(xa.x1n) v(xa.gp_p) v(xa.pb) v(xa.nb) v(xa.gcm) v(xa.slp) v(xa.sense) v(xa.etail_s) v(xa.etail_r) > op.txt
show m.xa.xmb.msky130_fd_pr__pfet_01v8 m.xa.xmbs.msky130_fd_pr__pfet_01v8 m.xa.xmbn.msky130_fd_pr__nfet_01v8 m.xa.xmbm.msky130_fd_pr__nfet_01v8 m.xa.xmbo.msky130_fd_pr__pfet_01v8 m.xa.xmtail.msky130_fd_pr__pfet_01v8 m.xa.xmin_p.msky130_fd_pr__pfet_01v8 m.xa.xmin_n.msky130_fd_pr__pfet_01v8 m.xa.xmcas_p.msky130_fd_pr__pfet_01v8 m.xa.xmcas_n.msky130_fd_pr__pfet_01v8 m.xa.xmld_p.msky130_fd_pr__nfet_01v8 m.xa.xmld_n.msky130_fd_pr__nfet_01v8 m.xa.xmbl_p.msky130_fd_pr__pfet_01v8 m.xa.xmbl_n.msky130_fd_pr__pfet_01v8 m.xa.xmo_p.msky130_fd_pr__nfet_01v8 m.xa.xmo_n.msky130_fd_pr__nfet_01v8 m.xa.xmsrc_p.msky130_fd_pr__pfet_01v8 m.xa.xmsrc_n.msky130_fd_pr__pfet_01v8 m.xa.xme_tail_s.msky130_fd_pr__pfet_01v8 m.xa.xme_tail_r.msky130_fd_pr__pfet_01v8 m.xa.xme_s.msky130_fd_pr__pfet_01v8 m.xa.xme_r.msky130_fd_pr__pfet_01v8 m.xa.xme_d.msky130_fd_pr__nfet_01v8 m.xa.xme_dd.msky130_fd_pr__nfet_01v8 : id vgs vds vdsat gm gds >> op.txt

* LOOP GAINS
* The biquad's loop by Middlebrook's two injections at the output pins, the CM loop by the
* same two at its break, the open-loop copy driven alongside.
alterparam dm=1
alterparam cmv=1
alterparam vin=1
reset
ac dec 40 10 1e9
alterparam dm=0
alterparam cmv=0
alterparam vin=0
alterparam dmi=1
alterparam cmi=1
reset
ac dec 40 10 1e9
let tv = -(ac1.v(ap)-ac1.v(an))/(ac1.v(op)-ac1.v(on))
let ia = ac2.i(vbp)-ac2.i(vbn)
let ti = ia/(1-ia)
let tdm = (tv*ti-1)/(tv+ti+2)
let tvc = -ac1.v(cmf)/ac1.v(cmf_load)
let iac = ac2.i(vcmf)
let tic = iac/(1-iac)
let tcm = (tvc*tic-1)/(tvc+tic+2)
let aol = ac1.v(bop)-ac1.v(bon)
let couple = abs(ac1.v(xb.gp_p)/ac1.v(xb.x1p))
let freq = ac1.frequency
let n = length(freq)

* Phase margins are the smallest distance from 180 degrees over the unity crossings, gain
* margins the smallest distance below unity where the loop crosses the negative real axis.
* Below about 10 MHz the biquad's loop follows the network's notch, because its closed-loop
* poles are the filter's transmission zeros and sit near the jw axis by design, so the
* margins above 20 MHz, which the amplifier sets, are printed apart as well.
let which = 0
while which < 3
  if which = 2
    let tt = tcm
  else
    let tt = tdm
  end
  let fmin = 0
  if which = 1
    let fmin = 20e6
  end
  let mag = abs(tt)
  let ph = cph(tt)*180/pi
  let re = real(tt)
  let im = imag(tt)
  let pm = 180
  let gmar = 99
  let k = 1
  while k < n
    if freq[k] >= fmin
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
        let rx = re[k-1] + frac*(re[k]-re[k-1])
        if rx < 0
          if rx > -1
            let gmk = -20*log10(-rx)
            if gmk < gmar
              let gmar = gmk
            end
          end
        end
      end
    end
    let k = k + 1
  end
  if which = 0
    let pm_diff_deg = pm
    let gm_diff_db = gmar
  end
  if which = 1
    let pm_diff_hf_deg = pm
    let gm_diff_hf_db = gmar
  end
  if which = 2
    let pm_cm_deg = pm
  end
  let which = which + 1
end

let mdm = abs(tdm)
let mcm = abs(tcm)
let cm_dc_gain = mcm[0]
let ugf_diff_mhz = 0
let k = 1
while k < n
  if mdm[k-1] >= 1
    if mdm[k] < 1
      let ugf_diff_mhz = freq[k]/1e6
    end
  end
  let k = k + 1
end
meas ac loop6 find mdm at=6e6
let loop_gain_6mhz = loop6
echo "pm_diff_deg = $&pm_diff_deg"
echo "gm_diff_db = $&gm_diff_db"
echo "pm_diff_hf_deg = $&pm_diff_hf_deg"
echo "gm_diff_hf_db = $&gm_diff_hf_db"
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "loop_gain_6mhz = $&loop_gain_6mhz"
echo "pm_cm_deg = $&pm_cm_deg"
echo "cm_dc_gain = $&cm_dc_gain"

* dc gain and gbw of the open-loop copy, gbw as gain times frequency at 1 MHz
let amag = abs(aol)
let dc_gain_db = db(amag[0])
meas ac a1m find amag at=1e6
let gbw_mhz = a1m
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"

* output transconductance a side: the NMOS, and the PMOS through its coupling at 6 MHz
meas ac couple6 find couple at=6e6
let gm_out_ms = ($gm_nmos + $gm_pmos*couple6)*1000
echo "gm_out_ms = $&gm_out_ms"

* NOISE
alterparam dmi=0
alterparam cmi=0
alterparam vin=1
reset
noise v(bop,bon) vol dec 10 1e5 1e7
setplot previous
let en = inoise_spectrum
let en_1mhz_nv = en[10]*1e9
echo "en_1mhz_nv = $&en_1mhz_nv"

* OUTPUT SWING
* Open-loop DC sweep of the copy. The limits are the outp levels where the incremental gain
* has fallen to half its peak. At DC the PMOS gates sit on their bias, so these are the
* class A limits. Under the simulator's HSPICE compatibility every point of this sweep takes
* gmin stepping, so the rest of the bench is powered down for it and the step is 10 uV.
alterparam vin=0
alterparam rfb=1T
alterparam rdc=1
alterparam on=0
alterparam iref0=0
alterparam iref1=0
reset
dc vsweep -0.3m 0.3m 10u
let vop = v(bop)
let gain = deriv(v(bop)-v(bon))
let gpeak = vecmax(gain)
let m = length(gain)
let kpeak = 0
let k = 0
while k < m
  if gain[k] = gpeak
    let kpeak = k
  end
  let k = k + 1
end
let half = gpeak/2
let k = kpeak
while k < m - 1
  if gain[k] < half
    break
  end
  let k = k + 1
end
let frac = (gain[k-1] - half)/(gain[k-1] - gain[k])
let vend_up = vop[k-1] + frac*(vop[k] - vop[k-1])
let k = kpeak
while k > 0
  if gain[k] < half
    break
  end
  let k = k - 1
end
let frac = (gain[k+1] - half)/(gain[k+1] - gain[k])
let vend_down = vop[k+1] + frac*(vop[k] - vop[k+1])
let vout_max_v = vend_up
let vout_min_v = vend_down
if vend_down > vend_up
  let vout_max_v = vend_down
  let vout_min_v = vend_up
end
echo "vout_max_v = $&vout_max_v"
echo "vout_min_v = $&vout_min_v"

* POWER-DOWN LEAKAGE
alterparam rfb=1m
alterparam rdc=1G
alterparam on=1
alterparam en0=0
alterparam en1=0
reset
tran 10n 2u
meas tran leak_avg avg i(vsa) from=1u to=2u
let pd_leak_ua = -leak_avg*1e6
echo "pd_leak_ua = $&pd_leak_ua"

* COMMON-MODE RESET FROM THE RAILS
* Every block wakes from power-down with its own reset. The next stage's bias node holds the
* main amplifier's outputs, and through the biquad network the amplifier's own nodes, at one
* rail until the release. The error is taken at ready against the settled value.
alterparam en1=$vsup
alterparam iref1=50u
alterparam rst0=$vsup
alterparam clamp0=$vsup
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

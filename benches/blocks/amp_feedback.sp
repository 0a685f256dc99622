* Feedback amplifier in its biquad surroundings
.include ../../cells/citra_biquad.spice

.options klu=0
.param vcm={0.25*vdd}

* OPERATING STATE
* t_en is the rise of bias_en. The main amplifier's outputs and the differentiator's input
* node start at a rail and reach vocm 100 ns later. cm_rst falls 1.25 us after bias_en and
* ready follows 1 us after that.
.param en0=1.8 en1=1.8 rst0=0 iref0=50u iref1=50u far0={0.25*vdd} vx0={0.25*vdd}
.param t_en=1u t_rel=2.25u t_open=2.75u
* injections: dm voltage, dmi current, vin open-loop source, vac vocm stimulus
.param dm=0 dmi=0 vin=0 vac=0

* SUPPLIES AND CONTROLS
Vsa vdda 0 {vdd}
Vsb vddb 0 {vdd}
Vcm vcm_ref 0 {vcm}
Vx vx 0 pwl(0 {vx0} {t_en} {vx0} {t_en+100n} {vcm})
Vfar n07 0 pwl(0 {far0} {t_en} {far0} {t_en+100n} {vcm})
Vocm_src vocm_s 0 dc {vcm} ac {vac}
Rvocm vocm_s vocm 40k
Ven bias_en 0 pwl(0 {en0} {t_en} {en0} {t_en+1n} {en1})
Vrst cm_rst 0 pwl(0 {rst0} {t_rel} {rst0} {t_rel+1n} 0)
Iref ibias 0 pwl(0 {iref0} {t_en} {iref0} {t_en+1n} {iref1})

* AMPLIFIER IN THE FILTER
XA vdda 0 inp inn ap an vocm ibias bias_en cm_rst citra_ota_fb

* loop break at the output pins, network side positive
* Here the differentiator is C_M into a resistor, with no path back through the main amplifier,
* so pm_diff_deg is this bench's loop only. The filter's loops are judged by the stb bench.
Vbp op ap dc 0 ac {dm/2}
Vbn on an dc 0 ac {-dm/2}
Ibp 0 op dc 0 ac {dmi/2}
Ibn 0 on dc 0 ac {-dmi/2}

* Rx || Cx from the main amplifier outputs, T network and C2; the amplifier's outn is the biquad's outp
Xnetwork 0 vx vx inp inn on op citra_biquad_network

* differentiator input: C_M into about 400 ohm at vocm, bottom plate on the driven side
XCMp op cmp sky130_fd_pr__cap_mim_m3_1 w=110.9 l=110.9
XCMn on cmn sky130_fd_pr__cap_mim_m3_1 w=110.9 l=110.9
Cbot_mp op 0 0.37p
Cbot_mn on 0 0.37p
XRmp cmp n07 0 sky130_fd_pr__res_high_po w=2.85 l=2.26
XRmn cmn n07 0 sky130_fd_pr__res_high_po w=2.85 l=2.26
Cwire_p op 0 100f
Cwire_n on 0 100f

* OPEN-LOOP COPY
* DC feedback through 1 kH, inputs AC-grounded through 1 F, loaded by the T network's 708 ohm
XB vddb 0 binp binn bop bon vocmb ibiasb vddb 0 citra_ota_fb
Rvocmb vcm_ref vocmb 40k
Irefb ibiasb 0 50u
Lfp bop binn 1k
Lfn bon binp 1k
Csp binp sp 1
Csn binn vcm_ref 1
Vol sp vcm_ref dc 0 ac {vin}
XRbp1 bop bmp 0 sky130_fd_pr__res_high_po w=2.85 l=1.85
XRbn1 bon bmn 0 sky130_fd_pr__res_high_po w=2.85 l=1.85
XRbp2 bmp vcm_ref 0 sky130_fd_pr__res_high_po w=2.85 l=1.85
XRbn2 bmn vcm_ref 0 sky130_fd_pr__res_high_po w=2.85 l=1.85


.nodeset v(ap)=0.45 v(an)=0.45 v(inp)=0.45 v(inn)=0.45 v(bop)=0.45 v(bon)=0.45 v(binp)=0.45 v(binn)=0.45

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
print v(ap) v(an) v(inp) v(inn) v(vocm) v(xa.tail) v(xa.cp) v(xa.x1p) v(xa.x1n) v(xa.gcm) v(xa.slp) v(xa.sense) v(xa.etail_s) v(xa.etail_r) > op.txt
show m.xa.xmb.msky130_fd_pr__pfet_01v8 m.xa.xmtail.msky130_fd_pr__pfet_01v8 m.xa.xmin_p.msky130_fd_pr__pfet_01v8 m.xa.xmin_n.msky130_fd_pr__pfet_01v8 m.xa.xmcas_p.msky130_fd_pr__pfet_01v8 m.xa.xmcas_n.msky130_fd_pr__pfet_01v8 m.xa.xmld_p.msky130_fd_pr__nfet_01v8 m.xa.xmld_n.msky130_fd_pr__nfet_01v8 m.xa.xmbl_p.msky130_fd_pr__pfet_01v8 m.xa.xmbl_n.msky130_fd_pr__pfet_01v8 m.xa.xmo_p.msky130_fd_pr__nfet_01v8 m.xa.xmo_n.msky130_fd_pr__nfet_01v8 m.xa.xmsrc_p.msky130_fd_pr__pfet_01v8 m.xa.xmsrc_n.msky130_fd_pr__pfet_01v8 m.xa.xme_tail_s.msky130_fd_pr__pfet_01v8 m.xa.xme_tail_r.msky130_fd_pr__pfet_01v8 m.xa.xme_s.msky130_fd_pr__pfet_01v8 m.xa.xme_r.msky130_fd_pr__pfet_01v8 m.xa.xme_d.msky130_fd_pr__nfet_01v8 m.xa.xme_dd.msky130_fd_pr__nfet_01v8 : id vgs vds vdsat gm gds >> op.txt

* LOOP GAIN
* Differential loop by Middlebrook's two injections at the output pins. The CM loop is
* closed inside the cell, so it is taken from the vocm-to-sense transfer H as H/(1-H).
alterparam dm=1
alterparam vac=1
alterparam vin=1
reset
ac dec 40 10 1e9
alterparam dm=0
alterparam vac=0
alterparam vin=0
alterparam dmi=1
reset
ac dec 40 10 1e9
let tv = -(ac1.v(ap)-ac1.v(an))/(ac1.v(op)-ac1.v(on))
let ia = ac2.i(vbp)-ac2.i(vbn)
let ti = ia/(1-ia)
let tdm = (tv*ti-1)/(tv+ti+2)
let hcm = ac1.v(xa.sense)/ac1.v(vocm)
let tcm = hcm/(1-hcm)
let aol = ac1.v(bop)-ac1.v(bon)
let freq = ac1.frequency

let which = 0
while which < 2
  if which = 0
    let tt = tdm
  else
    let tt = tcm
  end
  let mag = abs(tt)
  let ph = cph(tt)*180/pi
  let n = length(mag)
  let pm = 999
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
    let k = k + 1
  end
  if which = 0
    let pm_diff_deg = pm
  else
    let pm_cm_deg = pm
  end
  let which = which + 1
end
echo "pm_diff_deg = $&pm_diff_deg"
echo "pm_cm_deg = $&pm_cm_deg"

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
meas ac loop6 find mdm at=6e6
let loop_gain_6mhz = loop6
echo "loop_gain_6mhz = $&loop_gain_6mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "ugf_diff_mhz = $&ugf_diff_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"

* NOISE
alterparam dmi=0
alterparam vin=1
reset
noise v(bop,bon) vol dec 10 1e5 1e7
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

* COMMON-MODE RESET FROM THE RAILS
* Outputs, inputs and the far ends of the loads start at one rail in power-down. The error
* is taken at ready against the settled value.
alterparam en0=0
alterparam en1=1.8
alterparam iref1=50u
alterparam rst0=1.8
alterparam far0=$vsup
alterparam vx0=$vsup
reset
tran 5n 8u
let ocm = (v(ap)+v(an))/2
meas tran cm_hi_ready find ocm at=3.25u
meas tran cm_hi_end find ocm at=8u
let cmrst_err_high_mv = (cm_hi_ready-cm_hi_end)*1000
echo "cmrst_err_high_mv = $&cmrst_err_high_mv"
alterparam far0=0
alterparam vx0=0
reset
tran 5n 8u
let ocm = (v(ap)+v(an))/2
meas tran cm_lo_ready find ocm at=3.25u
meas tran cm_lo_end find ocm at=8u
let cmrst_err_low_mv = (cm_lo_ready-cm_lo_end)*1000
echo "cmrst_err_low_mv = $&cmrst_err_low_mv"
.endc

.end

* V-I differentiator block bench
.options klu=0
.param vcm = {0.25 * vdd}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vocm vocm 0 {vcm}
Iref ibias 0 PWL(0 50u 4u 50u 4.001u 0)
Ven bias_en 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
Vrst cm_rst 0 0

* DRIVE
* the feedback amplifier as a 50 ohm source, noiseless so that only the cell is counted
Vdp dp 0 DC {vcm} AC 0.5 SIN({vcm} 0 6meg)
Vdn dn 0 DC {vcm} AC -0.5 SIN({vcm} 0 6meg 0 0 180)
Rsp dp sp 50 noisy=0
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

.control
save all
op
let vcmv = v(vocm)
set vcms = "$&vcmv"
show m : id vgs vds vth vdsat gm > op.txt
print v(xdut.x_p) v(xdut.gn_p) v(xdut.gp_p) v(xdut.a_p) v(ibias) v(ioutp) >> op.txt
let i_vdd_ma = -i(vdd) * 1e3
let out_dc_ua = i(vsp) * 1e6
echo "i_vdd_ma = $&i_vdd_ma"
echo "out_dc_ua = $&out_dc_ua"

ac dec 20 10k 300meg
* the MIM bottom plate load on vinp (1.5% of C_M in the cell) is taken out of the input current
let cbottom = 0.797e-12
let icm = i(vcp) - j(2 * pi * frequency * cbottom) * v(vinp)
let gain = mag(i(vsp)) / mag(icm)
let zx = mag(v(xdut.x_p)) / mag(icm)
meas ac gain_1mhz find gain at=1meg
meas ac gain_30mhz find gain at=30meg
meas ac zx_30mhz_ohm find zx at=30meg
meas ac zx_6mhz_ohm find zx at=6meg

let gain_dev_30mhz_db = 20 * log10(gain_30mhz / gain_1mhz)
echo "gain_1mhz = $&gain_1mhz"
echo "gain_dev_30mhz_db = $&gain_dev_30mhz_db"
echo "zx_30mhz_ohm = $&zx_30mhz_ohm"

noise v(nout) vdp dec 1 1meg 10meg
setplot previous
let in_1mhz_pa = onoise_spectrum[0] * 1e12
echo "in_1mhz_pa = $&in_1mhz_pa"

* LARGE SIGNAL AT 6 MHZ
set ipeak = 0
set ipeak_comp = 0
set g0 = 0
foreach amp 0.04 0.06 0.08 0.1 0.12 0.14 0.17 0.2
  alter @vdp[sin] = [ $vcms $amp 6e6 ]
  alter @vdn[sin] = [ $vcms $amp 6e6 0 0 180 ]
  tran 1n 3u 2u
  linearize i(vsp)
  let w = 2 * pi * 6e6
  let y = i(vsp) - mean(i(vsp))
  let a1 = 2 * mean(y * cos(w * time))
  let b1 = 2 * mean(y * sin(w * time))
  let hsum = 0
  foreach k 2 3 4 5
    let ak = 2 * mean(y * cos($k * w * time))
    let bk = 2 * mean(y * sin($k * w * time))
    let hsum = hsum + ak^2 + bk^2
  end
  let fund = sqrt(a1^2 + b1^2)
  let thd = 100 * sqrt(hsum) / fund
  let fund_ua = fund * 1e6
  echo "amp $amp fund_ua $&fund_ua thd_pct $&thd"
  if $g0 = 0
    let g0v = fund_ua / $amp
    set g0 = "$&g0v"
  end
  let comp = fund_ua / ($amp * $g0)
  if thd < 1
    set ipeak = "$&fund_ua"
  end
  if comp > 0.944
    set ipeak_comp = "$&fund_ua"
  end
  destroy
end
echo "ipeak_ua = $ipeak"
echo "ipeak_comp_ua = $ipeak_comp"

* POWER-DOWN
alter @vdp[sin] = [ $vcms 0 6e6 ]
alter @vdn[sin] = [ $vcms 0 6e6 0 0 180 ]
tran 10n 8u
meas tran ipd avg i(vdd) from=7u to=8u
let pd_leak_ua = -ipd * 1e6
echo "pd_leak_ua = $&pd_leak_ua"
.endc
.end

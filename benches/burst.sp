CITRA large-signal stability: reset release, then a 6 MHz blocker burst beside the tone
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice

* The run starts from a DC point with cm_rst and the clamp asserted and releases them in the
* sequencer's order, the clamp 16 clock cycles after cm_rst. The blocker is the difference of
* two sines of the same phase, so it starts and stops at zero crossings after exactly six
* periods.
.param rst_off=0.1u
.param clamp_off=0.6u
.param burst_on=1u
.param burst_off=2u

Vdd vdd 0 {vdd}
Vrst cm_rst 0 pwl(0 {vdd} {rst_off} {vdd} {rst_off + 1n} 0)
Vclamp clamp 0 pwl(0 {vdd} {clamp_off} {vdd} {clamp_off + 1n} 0)
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref vdd cm_rst clamp citra_tia

* TONE AND BURST
Itone inn inp sin(0 10u 500k)
Iburst_on inn inp sin(0 300u 6Meg {burst_on})
Iburst_off inp inn sin(0 300u 6Meg {burst_off})
Rsource inp inn 1Meg

* NEXT STAGE
Vnext next 0 0.7
Xloadp outp next bench_load
Xloadn outn next bench_load

.control
save v(outp) v(outn) i(vdd)
* a 0.05 ns step resolves the boost loop's 230 to 400 MHz modes; a longer one aliases them
tran 0.05n 2.6u 0 0.05n
linearize
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata burst.txt diff cm supply
.endc
.end

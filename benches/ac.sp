CITRA transimpedance and input impedance, small signal
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice

Vdd vdd 0 {vdd}
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref vdd 0 0 citra_tia

* NORTON INPUT
Iin inn inp dc 0 ac 1
Rsource inp inn 1Meg

* NEXT STAGE
Vnext next 0 0.7
Xloadp outp next bench_load
Xloadn outn next bench_load

.control
save v(outp) v(outn) v(inp) v(inn)
ac dec 40 1k 100Meg
let zt = v(outp) - v(outn)
let zin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata ac.txt real(zt) imag(zt) real(zin) imag(zin)
.endc
.end

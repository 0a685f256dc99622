CITRA input-referred current noise
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice

Vdd vdd 0 {vdd}
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref vdd 0 0 citra_tia

* NORTON INPUT
* The 1 Mohm source resistance is noiseless: it belongs to the mixer, not to the filter.
Iin inn inp dc 0 ac 1
Rsource inp inn 1Meg noisy=0

Vnext next 0 0.7
Xloadp outp next bench_load
Xloadn outn next bench_load

.options klu=0
.control
noise v(outp, outn) Iin dec 10 100k 10Meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
noise v(outp, outn) Iin lin 1 1Meg 1Meg 1
setplot noise3
set filetype=ascii
write noise_1mhz.raw all
.endc
.end

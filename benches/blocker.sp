CITRA tone with and without a 6 MHz blocker
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice

Vdd vdd 0 {vdd}
Vnext next 0 0.7

* TONE AND BLOCKER
* The tone alone is the same copy's small-signal response at 500 kHz, from ac, so the
* transient carries one copy of the filter instead of two.
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref vdd 0 0 citra_tia
Itone inn inp sin(0 10u 500k) ac 10u
Iblocker inn inp sin(0 300u 6Meg)
Rsource inp inn 1Meg
Xloadp outp next bench_load
Xloadn outn next bench_load

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

ac dec 10 500k 1Meg
let alone = mag(v(outp) - v(outn))
wrdata blocker_ac.txt alone

* the record from 1.5 us holds one tone period and 12 blocker periods
tran 2n 3.5u 0 2n
linearize
let both = v(outp) - v(outn)
wrdata blocker.txt both
.endc
.end

CITRA tone with and without a 6 MHz blocker
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice

Vdd vdd 0 {vdd}
Vnext next 0 0.7

* TONE ALONE
Xref_tone iref_tone bench_reference
Xtone vdd 0 inp_tone inn_tone outp_tone outn_tone iref_tone vdd 0 0 citra_tia
Itone inn_tone inp_tone sin(0 10u 500k)
Rsource_tone inp_tone inn_tone 1Meg
Xloadp_tone outp_tone next bench_load
Xloadn_tone outn_tone next bench_load

* TONE AND BLOCKER
Xref_both iref_both bench_reference
Xboth vdd 0 inp_both inn_both outp_both outn_both iref_both vdd 0 0 citra_tia
Itone_both inn_both inp_both sin(0 10u 500k)
Iblocker inn_both inp_both sin(0 300u 6Meg)
Rsource_both inp_both inn_both 1Meg
Xloadp_both outp_both next bench_load
Xloadn_both outn_both next bench_load

.control
save v(outp_tone) v(outn_tone) v(outp_both) v(outn_both)
tran 2n 8u 0 2n
linearize
let tone = v(outp_tone) - v(outn_tone)
let both = v(outp_both) - v(outn_both)
set wr_singlescale
set wr_vecnames
wrdata blocker.txt tone both
.endc
.end

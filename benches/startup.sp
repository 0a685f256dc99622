CITRA bias start-up after a supply ramp
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice

* bias_en follows the supply, so the bias is asked for from the first millivolt
Vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref vdd 0 0 citra_tia
Rsource inp inn 1Meg
Vnext next 0 0.7
Xloadp outp next bench_load
Xloadn outn next bench_load

.control
save i(vdd) @m.xtia.xbias.xmmain.msky130_fd_pr__nfet_01v8[id] @m.xtia.xbias.xmfb.msky130_fd_pr__nfet_01v8[id] @m.xtia.xbias.xmdiff.msky130_fd_pr__nfet_01v8[id] @m.xtia.xmain.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xtia.xbiquad.xamp.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xtia.xdiff.xma_p.msky130_fd_pr__nfet_01v8[id] @m.xtia.xdiff.xmn_in_p.msky130_fd_pr__nfet_01v8[id]
tran 2n 12u 0 5n
linearize
let main = @m.xtia.xbias.xmmain.msky130_fd_pr__nfet_01v8[id]
let feedback = @m.xtia.xbias.xmfb.msky130_fd_pr__nfet_01v8[id]
let differentiator = @m.xtia.xbias.xmdiff.msky130_fd_pr__nfet_01v8[id]
let main_tail = @m.xtia.xmain.xmtail.msky130_fd_pr__pfet_01v8[id]
let feedback_tail = @m.xtia.xbiquad.xamp.xmtail.msky130_fd_pr__pfet_01v8[id]
let boost = @m.xtia.xdiff.xma_p.msky130_fd_pr__nfet_01v8[id]
let mirror_input = @m.xtia.xdiff.xmn_in_p.msky130_fd_pr__nfet_01v8[id]
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt main feedback differentiator main_tail feedback_tail boost mirror_input supply
.endc
.end

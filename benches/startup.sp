CITRA bias start-up after a supply ramp
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice

* bias_en follows the supply, so the bias is asked for from the first millivolt. cm_rst and
* clamp follow it too, as the sequencer holds them in reset, and fall 40 and 56 clock cycles
* after the ramp. With cm_rst held low the class AB gates and the differentiator's X nodes
* charged on their quiescent currents for several microseconds.
Vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})
Vrst cm_rst 0 pwl(0 0 0.1u 0 1.1u {vdd} 2.35u {vdd} 2.351u 0)
Vclamp clamp 0 pwl(0 0 0.1u 0 1.1u {vdd} 2.85u {vdd} 2.851u 0)
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref vdd cm_rst clamp citra_tia
Rsource inp inn 1Meg
Vnext next 0 0.7
Xloadp outp next bench_load
Xloadn outn next bench_load

.control
save i(vdd) v(vdd) @m.xtia.xbias.xmmain.msky130_fd_pr__nfet_01v8[id] @m.xtia.xbias.xmfb.msky130_fd_pr__nfet_01v8[id] @m.xtia.xbias.xmdiff.msky130_fd_pr__nfet_01v8[id] @m.xtia.xmain.xmtail.msky130_fd_pr__pfet_01v8[id] @m.xtia.xbiquad.xamp.xmtail.msky130_fd_pr__pfet_01v8[id] v(xtia.xdiff.a_p) v(xtia.xdiff.q_p)
tran 2n 12u 0 5n
linearize
let main = @m.xtia.xbias.xmmain.msky130_fd_pr__nfet_01v8[id]
let feedback = @m.xtia.xbias.xmfb.msky130_fd_pr__nfet_01v8[id]
let differentiator = @m.xtia.xbias.xmdiff.msky130_fd_pr__nfet_01v8[id]
let main_tail = @m.xtia.xmain.xmtail.msky130_fd_pr__pfet_01v8[id]
let feedback_tail = @m.xtia.xbiquad.xamp.xmtail.msky130_fd_pr__pfet_01v8[id]
* The differentiator is simulated from its flat extracted netlist, where the devices have no
* stable names; its boost branches are read through their resistors by Ohm's law. Ra carries
* most of the boost device's current, and Rq the fast path's share of Mpc's.
let boost = (v(vdd) - v(xtia.xdiff.a_p)) / 4.3k
let boost_fast = v(xtia.xdiff.q_p) / 9.5k
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata startup.txt main feedback differentiator main_tail feedback_tail boost boost_fast supply
.endc
.end

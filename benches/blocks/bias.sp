CITRA bias cell with its users' diodes
Vdd vdd 0 {vdd}
Ven bias_en 0 {vdd}
.include ../common.sp
Xref iref bench_reference
Xbias vdd 0 iref bias_en vocm ib_main ib_fb ib_diff citra_bias
XMmain ib_main ib_main vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=20 ad=15.95 as=17.55 pd=115.8 ps=127.4
XMfb ib_fb ib_fb vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=20 ad=15.95 as=17.55 pd=115.8 ps=127.4
XMdiff ib_diff ib_diff vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=10 ad=4.35 as=5.22 pd=34.9 ps=41.9

.control
op
let ratio = v(vocm) / v(vdd)
echo "vocm_v = $&v(vocm)"
echo "vocm_ratio = $&ratio"
let line = -1e6 * i(vdd)
echo "i_vdd_ua = $&line"
print v(vocm) v(xbias.nref) v(ib_main) v(ib_fb) v(ib_diff) > op.txt
show m >> op.txt
.endc
.end

* citra_bias at the corner, each line into a user's diode voltage

.include @ROOT@/benches/common.sp
Vdd vdd 0 {vdd}
Xref iref bench_reference
XB vdd 0 iref vdd vocm ib_main ib_fb ib_diff citra_bias
Vmain vuser ib_main 0
Vfb vuser ib_fb 0
Vdiff vuser ib_diff 0
Vuser vuser 0 {vdd - 0.8}

.control
op
let share = v(vocm)/v(vdd)
let i_main = i(vmain)
let i_fb = i(vfb)
let i_diff = i(vdiff)
let vocm_v = v(vocm)
echo "vocm_v = $&vocm_v"
echo "vocm_share = $&share"
echo "ib_main_a = $&i_main"
echo "ib_fb_a = $&i_fb"
echo "ib_diff_a = $&i_diff"
.endc
.end

CITRA whole macro from power-down through wake-up to a 500 kHz tone
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice
.include ../cells/citra_interface.spice

* Two copies of the macro wake up side by side. The next stage's bias node rests at vss in the
* first and at vdd in the second through power-down, then ramps to 0.7 V after release, as a
* duty-cycled receiver's next stage may. The sequencer has no analog input, so one d_cosim
* instance serves both copies through each copy's own buffers: a second instance of the same
* Verilator library crashes ngspice.
.param period=31.25n
.param release=1u

* CLOCK AND CONTROL
Vclk clk 0 pulse(0 {vdd} 0.5n 0.2n 0.2n {period/2 - 0.2n} {period})
Vpd pd 0 pwl(0 {vdd} {release} {vdd} {release + 0.2n} 0)
Vrst rst_n 0 {vdd}
Ainputs [pd rst_n clk] [pd_d rst_n_d clk_d] input_bridge
.model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model sequencer d_cosim(simulation="$ROOT/build/seq/citra_seq_cosim.so" delay=300p)
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)
Aseq [pd_d rst_n_d clk_d] [ready_d clamp_d cm_rst_d bias_en_d] sequencer
Aoutputs [ready_d clamp_d cm_rst_d bias_en_d] [ready_s clamp_s cm_rst_s bias_en_s] output_bridge

* MACRO, NEXT STAGE FROM VSS
Vdd_low vdd_low 0 {vdd}
Xglue_low vdd_low 0 bias_en_s cm_rst_s clamp_s ready_s bias_en_low cm_rst_low clamp_low ready_low citra_interface
Xref_low iref_low bench_reference
Xtia_low vdd_low 0 inp_low inn_low outp_low outn_low iref_low bias_en_low cm_rst_low clamp_low citra_tia
Itone_low inn_low inp_low sin(0 10u 500k 4u)
Rsource_low inp_low inn_low 1Meg
Vnext_low next_low 0 pwl(0 0 {release + 50n} 0 {release + 550n} 0.7)
Xloadp_low outp_low next_low bench_load
Xloadn_low outn_low next_low bench_load

* MACRO, NEXT STAGE FROM VDD
Vdd_high vdd_high 0 {vdd}
Xglue_high vdd_high 0 bias_en_s cm_rst_s clamp_s ready_s bias_en_high cm_rst_high clamp_high ready_high citra_interface
Xref_high iref_high bench_reference
Xtia_high vdd_high 0 inp_high inn_high outp_high outn_high iref_high bias_en_high cm_rst_high clamp_high citra_tia
Itone_high inn_high inp_high sin(0 10u 500k 4u)
Rsource_high inp_high inn_high 1Meg
Vnext_high next_high 0 pwl(0 {vdd} {release + 50n} {vdd} {release + 550n} 0.7)
Xloadp_high outp_high next_high bench_load
Xloadn_high outn_high next_high bench_load

.control
save v(pd) v(vdd_low) v(ready_low) v(outp_low) v(outn_low) i(vdd_low) v(ready_high) v(outp_high) v(outn_high) i(vdd_high)
tran 1n 10u 0 2n
linearize
let vdd = v(vdd_low)
let pd_low = v(pd)
let pd_high = v(pd)
let ready_low = v(ready_low)
let ready_high = v(ready_high)
let cm_low = (v(outp_low) + v(outn_low)) / 2
let cm_high = (v(outp_high) + v(outn_high)) / 2
let diff_low = v(outp_low) - v(outn_low)
let diff_high = v(outp_high) - v(outn_high)
let supply_low = -i(vdd_low)
let supply_high = -i(vdd_high)
set wr_singlescale
set wr_vecnames
wrdata system.txt vdd pd_low ready_low cm_low diff_low supply_low pd_high ready_high cm_high diff_high supply_high
.endc
.end

CITRA sequencer in d_cosim, outputs through kit buffers

.param period=31.25n
.param release=1u

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK AND CONTROL
* A rising clock edge comes 2 ns before pd is released, which gives the longest wake-up.
Vclk clk 0 pulse(0 {vdd} {release - 31*period - 2n} 0.2n 0.2n {period/2 - 0.2n} {period})
Vpd pd 0 pwl(0 {vdd} {release} {vdd} {release + 0.2n} 0)
Vrst rst_n 0 {vdd}

* SEQUENCER
* Bit order of the vectors is given in rtl/citra_seq_cosim.v.
Ainputs [pd rst_n clk] [pd_d rst_n_d clk_d] input_bridge
Aseq [pd_d rst_n_d clk_d] [ready_d clamp_d cm_rst_d bias_en_d] sequencer
Aoutputs [ready_d clamp_d cm_rst_d bias_en_d] [ready_a clamp_a cm_rst_a bias_en_a] output_bridge
.model input_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p)
.model sequencer d_cosim(simulation="$ROOT/build/seq/citra_seq_cosim.so" delay=300p)
.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)

* OUTPUT BUFFERS AND LOADS
Xbias_en_buffer bias_en_a 0 0 vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xcm_rst_buffer cm_rst_a 0 0 vdd vdd cm_rst sky130_fd_sc_hd__buf_2
Xclamp_buffer clamp_a 0 0 vdd vdd clamp sky130_fd_sc_hd__buf_2
Xready_buffer ready_a 0 0 vdd vdd ready sky130_fd_sc_hd__buf_2
Cbias_en bias_en 0 50f
Ccm_rst cm_rst 0 50f
Cclamp clamp 0 50f
Cready ready 0 50f

.save v(pd) v(bias_en) v(cm_rst) v(clamp) v(ready)
.tran 1n 3.6u

* POWER-DOWN STATE
.meas tran powerdown_bias_en_v find v(bias_en) at={release - 0.1u}
.meas tran powerdown_cm_rst_v find v(cm_rst) at={release - 0.1u}
.meas tran powerdown_clamp_v find v(clamp) at={release - 0.1u}
.meas tran powerdown_ready_v find v(ready) at={release - 0.1u}

* WAKE-UP
.meas tran pd_fall when v(pd)={vdd/2} fall=1
.meas tran bias_rise when v(bias_en)={vdd/2} rise=1
.meas tran cm_fall when v(cm_rst)={vdd/2} fall=1
.meas tran clamp_fall when v(clamp)={vdd/2} fall=1
.meas tran ready_rise when v(ready)={vdd/2} rise=1
.meas tran wake_cycles param='(ready_rise - pd_fall)/period'
.meas tran bias_en_us param='(bias_rise - pd_fall)*1e6'
.meas tran cm_rst_us param='(cm_fall - pd_fall)*1e6'
.meas tran clamp_us param='(clamp_fall - pd_fall)*1e6'

.end

CITRA sequencer as synthesised kit cells, power-down current and wake-up

.include $ROOT/build/seq/citra_seq_cells.spice

.param period=31.25n
.param release=1.2u

* SUPPLIES
* The sources that drive the inputs have their own supply, so vseq carries the sequencer alone.
Vseq vdd 0 {vdd}
Vsource vsource 0 {vdd}

* CLOCK AND CONTROL
* A rising clock edge comes 2 ns before pd is released, which gives the longest wake-up.
Vclk clk_source 0 pulse(0 {vdd} {release - 38*period - 2n} 0.2n 0.2n {period/2 - 0.2n} {period})
Vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 0.2n} 0)
Vrst rst_source 0 {vdd}
Xclk_driver clk_source 0 0 vsource vsource clk sky130_fd_sc_hd__buf_2
Xpd_driver pd_source 0 0 vsource vsource pd sky130_fd_sc_hd__buf_2
Xrst_driver rst_source 0 0 vsource vsource rst_n sky130_fd_sc_hd__buf_2

* SEQUENCER
Xseq clk rst_n pd bias_en cm_rst clamp ready vdd 0 citra_seq_cells
Cbias_en bias_en 0 50f
Ccm_rst cm_rst 0 50f
Cclamp clamp 0 50f
Cready ready 0 50f

.save v(pd) v(bias_en) v(cm_rst) v(clamp) v(ready) v(xseq.gated_clock) i(vseq)
.tran 1n 3.8u

* POWER-DOWN CURRENT
.meas tran idle_current avg i(vseq) from={release - 0.5u} to={release}
.meas tran idle_ua param='-idle_current*1e6'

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

* FIRST GATED PULSE
* Any pulse that leaks out in power-down would make the first one early.
.meas tran gated_rise when v(xseq.gated_clock)={vdd/2} rise=1
.meas tran gated_fall when v(xseq.gated_clock)={vdd/2} fall=1
.meas tran gate_open_cycles param='(gated_rise - pd_fall)/period'
.meas tran first_pulse_ns param='(gated_fall - gated_rise)*1e9'

.end

CITRA power-down current with the clock running
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice
.include ../cells/citra_interface.spice
.include $ROOT/build/seq/citra_seq_cells.spice

.param period=31.25n

* BENCH DRIVERS
* Clock and pd come from kit buffers on the bench's own supply, so vdd carries the macro alone.
Vbench bench 0 {vdd}
Vclk clk_source 0 pulse(0 {vdd} 0.5n 0.2n 0.2n {period/2 - 0.2n} {period})
Xclk_driver clk_source 0 0 bench bench clk sky130_fd_sc_hd__buf_2
Xpd_driver bench 0 0 bench bench pd sky130_fd_sc_hd__buf_2
Xrst_driver bench 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2

* MACRO
Vdd vdd 0 {vdd}
Xseq clk rst_n pd bias_en_s cm_rst_s clamp_s ready_s vdd 0 citra_seq_cells
Xglue vdd 0 bias_en_s cm_rst_s clamp_s ready_s bias_en cm_rst clamp ready citra_interface
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref bias_en cm_rst clamp citra_tia
Rsource inp inn 1Meg
Vnext next 0 0.7
Xloadp outp next bench_load
Xloadn outn next bench_load

.control
save i(vdd)
tran 0.5n 1.5u
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata idle.txt supply
.endc
.end

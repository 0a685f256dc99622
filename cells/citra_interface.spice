.subckt citra_interface vdd vss seq_bias_en seq_cm_rst seq_clamp seq_ready bias_en cm_rst clamp ready
* Kit buffers carry the sequencer's outputs across the macro to the analog blocks.
Xbias_en seq_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
Xcm_rst seq_cm_rst vss vss vdd vdd cm_rst sky130_fd_sc_hd__buf_2
Xclamp seq_clamp vss vss vdd vdd clamp sky130_fd_sc_hd__buf_2
Xready seq_ready vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
Cbias_en_wire bias_en vss 100f
Ccm_rst_wire cm_rst vss 100f
Cclamp_wire clamp vss 100f
Cready_wire ready vss 50f
.ends citra_interface

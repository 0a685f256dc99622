* The filter with its active blocks in Verilog-A and its passives from the kit

.subckt citra_tia_model vdd vss inp inn outp outn iref bias_en cm_rst clamp
Nbias vdd vss iref vocm citra_bias_va
Nmain inp inn outp outn vocm citra_main_va
Xnetwork vdd vss inp inn outp outn clamp citra_tia_network

* ACTIVE PATH
* as in citra_tia: the biquad takes the opposite outputs, and the amplifier's outn is its outp
Nfb sump sumn biquad_n biquad_p vocm citra_feedback_va
Xbiquad vss outn outp sump sumn biquad_p biquad_n citra_biquad_network
Xiso vss biquad_p biquad_n dinp dinn citra_isolation
Ndiff dinp dinn inp inn vss citra_diff_va
Cbiquad_p_wire biquad_p vss 100f
Cbiquad_n_wire biquad_n vss 100f
.ends citra_tia_model

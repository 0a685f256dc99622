.subckt citra_tia_network vdd vss inp inn outp outn clamp

* RF || CF
* Each output feeds back to the opposite input; the MIM bottom plate is on the output side.
XRFp outn inp vss sky130_fd_pr__res_high_po w=2.85 l=3.13 ; 500 ohm, 60 dBohm differential
XRFn outp inn vss sky130_fd_pr__res_high_po w=2.85 l=3.13
XCFp inp outn sky130_fd_pr__cap_mim_m3_1 w=301.7 l=301.7 ; 182 pF, first-order pole and most of the feedback above the band
XCFn inn outp sky130_fd_pr__cap_mim_m3_1 w=301.7 l=301.7
CFp_bottom outn vss 2.73p
CFn_bottom outp vss 2.73p

* OUTPUT CLAMP
XMclamp_n outp clamp outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 150 ohm across the outputs
XMclamp_p outp clamp_b outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMclinv_p clamp_b clamp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMclinv_n clamp_b clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cinp_wire inp vss 150f
Cinn_wire inn vss 150f
Coutp_wire outp vss 150f
Coutn_wire outn vss 150f

.ends citra_tia_network

.subckt citra_isolation vss ap an bp bn
* The boost loop of the differentiator leans on the impedance that drives C_M. Straight from
* the biquad's class AB outputs the filter rang near 59 MHz; 50 ohm was too little, and 200 ohm
* cost the boost loop its margin at slow_cold.
XRiso_p ap bp vss sky130_fd_pr__res_high_po w=14.6 l=3.59 ; 108 ohm
XRiso_n an bn vss sky130_fd_pr__res_high_po w=14.6 l=3.59
.ends citra_isolation

.subckt citra_tia vdd vss inp inn outp outn iref bias_en cm_rst clamp
Xbias vdd vss iref bias_en vocm ib_main ib_fb ib_diff citra_bias
Xmain vdd vss inp inn outp outn vocm ib_main bias_en cm_rst citra_ota_main
Xnetwork vdd vss inp inn outp outn clamp citra_tia_network

* ACTIVE PATH
* The biquad takes the output opposite to each input, as CF does, so the differentiator's
* current adds to the CF current at each virtual ground.
Xbiquad vdd vss outn outp biquad_p biquad_n vocm ib_fb bias_en cm_rst citra_biquad
Xiso vss biquad_p biquad_n dinp dinn citra_isolation
Xdiff vdd vss dinp dinn inp inn ib_diff bias_en cm_rst citra_vi_diff
Cbiquad_p_wire biquad_p vss 100f
Cbiquad_n_wire biquad_n vss 100f
.ends citra_tia

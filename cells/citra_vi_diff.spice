.subckt citra_vi_diff vdd vss vinp vinn ioutp ioutn ibias bias_en cm_rst
* C_M = 30 pF a side; the bottom plate sits on the driven input
.param cm_side = 122.5
.param cm_bottom = {0.015 * 2e-15 * cm_side * cm_side}

* ENABLE LOGIC
XMen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* the PMOS mirror devices run at this diode's current density, 15 uA each
XMb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=10 ad=4.35 as=5.22 pd=34.9 ps=41.9
XMb_off ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT CAPACITORS
XCm_p x_p vinp sky130_fd_pr__cap_mim_m3_1 w={cm_side} l={cm_side} ; C_M, 30 pF
XCm_n x_n vinn sky130_fd_pr__cap_mim_m3_1 w={cm_side} l={cm_side}
Cbp_p vinp vss {cm_bottom}
Cbp_n vinn vss {cm_bottom}

* NMOS MIRROR
* L = 4 um for flicker; W sets the 165 uA peak a device with the gate near 1.4 V
XMn_in_p x_p gn_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; NMOS mirror input, L = 4 um for flicker
XMn_oa_p ioutp gn_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; output copy 1 of 2, N = 2
XMn_ob_p ioutp gn_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; output copy 2 of 2
XMn_in_n x_n gn_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMn_oa_n ioutn gn_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMn_ob_n ioutn gn_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* PMOS MIRROR
XMp_in_p x_p gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; PMOS mirror input, 15 uA quiescent
XMp_oa_p ioutp gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; output copy 1 of 2
XMp_ob_p ioutp gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; output copy 2 of 2
XMp_in_n x_n gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMp_oa_n ioutn gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
XMp_ob_n ioutn gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16

* BOOST AMPLIFIERS
* X sits one Vgs of Ma above vss; Rgn loads gn so the loop has one slow pole, at X
* Ma is large because its flicker noise reaches the output through C_M
XMa_p a_p x_p vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 80/1 um boost device, area for flicker at X
XMpa_p a_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74 ; diode of the boost mirror
XMpb_p gn_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 ; boost mirror, gain of 2 into gn
XRgn_p gn_p vss vss sky130_fd_pr__res_high_po w=1 l=8 ; 2.7 kohm, sets the boost gain and keeps gn fast
XMa_n a_n x_n vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMpa_n a_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74
XMpb_n gn_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
XRgn_n gn_n vss vss sky130_fd_pr__res_high_po w=1 l=8

* CLASS AB COUPLING
* gp follows gn through Cc above about 350 kHz and rests at the diode voltage below it
XCc_p gp_p gn_p sky130_fd_pr__cap_mim_m3_1 w=39 l=39 ; 3 pF couples gp to gn above 350 kHz
XCc_n gp_n gn_n sky130_fd_pr__cap_mim_m3_1 w=39 l=39
Ccbp_p gn_p vss 45f
Ccbp_n gn_n vss 45f
XRgp_p ibias gp_p vss sky130_fd_pr__res_high_po w=0.35 l=161 ; 150 kohm to the diode voltage
XRgp_n ibias gp_n vss sky130_fd_pr__res_high_po w=0.35 l=161
* cm_rst shorts Rgp so the gates settle within the reset phase
XMrst_p gp_p cm_rst ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrst_n gp_n cm_rst ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WAKE-UP PRECHARGE
* During reset 100 uA more flows into each X, which brings X to its operating point well
* inside the reset phase. The boost loop holds X, so the NMOS mirror takes the extra current.
XMrst_ip rst_b cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst_in rst_b cm_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpre_src_p pre_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.5 ; 100 uA
XMpre_on_p x_p rst_b pre_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpre_src_n pre_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=10 ad=8.7 as=10.44 pd=62.9 ps=75.5
XMpre_on_n x_n rst_b pre_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN SWITCHES
XMgp_off_p gp_p bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp_off_n gp_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa_off_p a_p bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa_off_n a_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn_off_p gn_p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn_off_n gn_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx_off_p x_p en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx_off_n x_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt citra_vi_diff vdd vss vinp vinn ioutp ioutn ibias bias_en cm_rst
* C_M = 18 unit MIMs a side (30 pF); the bottom plate sits on the driven input

* ENABLE LOGIC
XMen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
* the PMOS mirror devices run at this diode's current density, 8 uA each
XMb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 nf=5 ad=13.05 as=13.05 pd=91.74 ps=91.74
XMb_off ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS line for the boost loads, 40 uA
XMbn nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMdn nb nb vss vss sky130_fd_pr__nfet_01v8 w=15 l=2 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
XMnb_off nb en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gref copies the NMOS mirror's quiescent gate voltage, so Rgn carries no DC current
XMbg gref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdg gref gref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* hb holds the helper devices just below threshold, about 0.2 uA each
XMbh hb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMdh hb hb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* INPUT CAPACITORS
XCm_p x_p vinp sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=18
XCm_n x_n vinn sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=18

* NMOS MIRROR
* L = 4 um for flicker; W for 165 uA a device at the 0.4 V output
XMn_in_p x_p gn_p vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; NMOS mirror input, 8 uA quiescent
XMn_oa_p ioutp gn_p vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; output copy 1 of 2, N = 2
XMn_ob_p ioutp gn_p vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 ; output copy 2 of 2
XMn_in_n x_n gn_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMn_oa_n ioutn gn_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XMn_ob_n ioutn gn_n vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* PMOS MIRROR
* short so that its gates are light on the fast path
XMp_in_p x_p gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; PMOS mirror input, 8 uA quiescent
XMp_oa_p ioutp gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; output copy 1 of 2
XMp_ob_p ioutp gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 ; output copy 2 of 2
XMp_in_n x_n gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMp_oa_n ioutn gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMp_ob_n ioutn gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* HELPER MIRROR
* The long NMOS mirror is too slow to take over a 6 MHz blocker's negative half from the
* PMOS mirror, so X jumped at each handover. This short mirror idles off and sinks the peaks.
XMh_in_p x_p gh_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; helper input, idles below threshold
XMh_oa_p ioutp gh_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh_ob_p ioutp gh_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh_in_n x_n gh_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh_oa_n ioutn gh_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMh_ob_n ioutn gh_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOOST AMPLIFIERS
* Ma senses X; a is a low-gain, fast node (diode plus Ra). From a, Mpb drives the NMOS mirror
* gates slowly with a high gain at low frequency, and Mpc drives q, which carries the fast
* path to the PMOS and helper gates through Cc and Ch.
XMa_p a_p x_p vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; 160/2 um, area for flicker at X
XMpa_p a_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; boost mirror diode, one unit
XRa_p vdd a_p vss sky130_fd_pr__res_high_po w=0.69 l=8 ; 4.3 kohm, most of Ma's current
XMpb_p gn_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.35 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 3 units into gn
XMsn_p gn_p nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; takes Mpb's quiescent current
XRgn_p gn_p gref vss sky130_fd_pr__res_high_po w=0.69 l=100 ; 48 kohm, gain of the slow path
XMpc_p q_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.35 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 ; 14 units into q
XMsq_p q_p nb vss vss sky130_fd_pr__nfet_01v8 w=78 l=2 nf=15 ad=12.06 as=12.06 pd=87.84 ps=87.84 ; leaves 40 uA for Rq, q near 0.6 V
XRq_p q_p vss vss sky130_fd_pr__res_high_po w=0.69 l=31 ; 15 kohm, gain of the fast path
XMa_n a_n x_n vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMpa_n a_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRa_n vdd a_n vss sky130_fd_pr__res_high_po w=0.69 l=8
XMpb_n gn_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.35 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMsn_n gn_n nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRgn_n gn_n gref vss sky130_fd_pr__res_high_po w=0.69 l=100
XMpc_n q_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.35 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
XMsq_n q_n nb vss vss sky130_fd_pr__nfet_01v8 w=78 l=2 nf=15 ad=12.06 as=12.06 pd=87.84 ps=87.84
XRq_n q_n vss vss sky130_fd_pr__res_high_po w=0.69 l=31

* CLASS AB COUPLING
* gp and gh follow q through Cc and Ch above about 0.5 MHz and rest on their bias below it
XCc_p gp_p q_p sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=2 ; 3.3 pF
XCc_n gp_n q_n sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=2
XRgp_p ibias gp_p vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm to the diode voltage
XRgp_n ibias gp_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XCh_p gh_p q_p sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=1
XCh_n gh_n q_n sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=1
XRgh_p hb gh_p vss sky130_fd_pr__res_high_po w=0.35 l=50
XRgh_n hb gh_n vss sky130_fd_pr__res_high_po w=0.35 l=50
* cm_rst shorts Rgp so the gates settle within the reset phase
XMrst_p gp_p cm_rst ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrst_n gp_n cm_rst ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WAKE-UP PRECHARGE
* During reset 100 uA more flows into each X, which brings X to its operating point well
* inside the reset phase. The boost loop holds X, so the NMOS mirror takes the extra current.
XMrst_ip rst_b cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst_in rst_b cm_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpre_src_p pre_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5 ; 100 uA
XMpre_on_p x_p rst_b pre_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpre_src_n pre_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.5
XMpre_on_n x_n rst_b pre_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN SWITCHES
XMgp_off_p gp_p bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp_off_n gp_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMa_off_p a_p bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa_off_n a_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn_off_p gn_p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn_off_n gn_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx_off_p x_p en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMx_off_n x_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

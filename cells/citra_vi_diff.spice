.subckt citra_vi_diff vdd vss vinp vinn ioutp ioutn ibias bias_en cm_rst
* C_M = 18 unit MIMs a side (30 pF); the bottom plate sits on the driven input

* ENABLE LOGIC
XMen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

* BIAS
* the PMOS mirror devices run at this diode's current density, 8 uA each
XMb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54
XMb_off ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* NMOS line for the boost loads, 50 uA
XMbn nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=24 ad=10.44 as=11.31 pd=78.96 ps=85.54
XMdn nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMnb_off nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
* gref copies the NMOS mirror's quiescent gate voltage, so Rgn carries no DC current
XMbg gref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMdg gref gref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* hb holds the helper devices just below threshold, about 0.2 uA each
XMbh hb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMdh hb hb vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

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
XMp_in_p x_p gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; PMOS mirror input, 8 uA quiescent
XMp_oa_p ioutp gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; output copy 1 of 2
XMp_ob_p ioutp gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; output copy 2 of 2
XMp_in_n x_n gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMp_oa_n ioutn gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XMp_ob_n ioutn gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74

* HELPER MIRROR
* The long NMOS mirror is too slow to take over a 6 MHz blocker's negative half from the
* PMOS mirror, so X jumped at each handover. This short mirror idles off and sinks the peaks.
XMh_in_p x_p gh_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; helper input, idles below threshold
XMh_oa_p ioutp gh_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMh_ob_p ioutp gh_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMh_in_n x_n gh_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMh_oa_n ioutn gh_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMh_ob_n ioutn gh_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* BOOST AMPLIFIERS
* Ma senses X; a is a low-gain, fast node (diode plus Ra). From a, Mpb drives the NMOS mirror
* gates slowly with a high gain at low frequency, and Mpc drives q, which carries the fast
* path to the PMOS and helper gates through Cc and Ch.
XMa_p a_p x_p vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; 160/2 um, area for flicker at X
XMpa_p a_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; boost mirror diode, one unit
XRa_p vdd a_p vss sky130_fd_pr__res_high_po w=0.69 l=8 ; 4.3 kohm, most of Ma's current
XMpb_p gn_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06 ; 6 units into gn
XMsn_p gn_p nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; takes Mpb's quiescent current
XRgn_p gn_p gref vss sky130_fd_pr__res_high_po w=0.69 l=100 ; 48 kohm, gain of the slow path
XMpc_p q_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=32 ad=11.6 as=12.325 pd=89.28 ps=94.86 ; 16 units into q
XMsq_p q_p nb vss vss sky130_fd_pr__nfet_01v8 w=70 l=2 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 ; leaves about 75 uA for Rq, so that q sits near 0.8 V with room to swing both ways
XRq_p q_p vss vss sky130_fd_pr__res_high_po w=0.69 l=19 ; 9.5 kohm, gain of the fast path
XMa_n a_n x_n vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMpa_n a_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XRa_n vdd a_n vss sky130_fd_pr__res_high_po w=0.69 l=8
XMpb_n gn_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06
XMsn_n gn_n nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRgn_n gn_n gref vss sky130_fd_pr__res_high_po w=0.69 l=100
XMpc_n q_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=32 ad=11.6 as=12.325 pd=89.28 ps=94.86
XMsq_n q_n nb vss vss sky130_fd_pr__nfet_01v8 w=70 l=2 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
XRq_n q_n vss vss sky130_fd_pr__res_high_po w=0.69 l=19

* CLASS AB COUPLING
* gp and gh follow q through Cc and Ch above 1 to 2 MHz and rest on their bias below it
XCc_p gp_p q_p sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=1 ; 1.7 pF
XCc_n gp_n q_n sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=1
XRgp_p ibias gp_p vss sky130_fd_pr__res_high_po w=0.35 l=100 ; 100 kohm to the diode voltage
XRgp_n ibias gp_n vss sky130_fd_pr__res_high_po w=0.35 l=100
XCh_p gh_p q_p sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=1 ; 1.7 pF
XCh_n gh_n q_n sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 m=1
XRgh_p hb gh_p vss sky130_fd_pr__res_high_po w=0.35 l=50
XRgh_n hb gh_n vss sky130_fd_pr__res_high_po w=0.35 l=50
* cm_rst shorts Rgp so the gates settle within the reset phase
XMrst_p gp_p cm_rst ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMrst_n gp_n cm_rst ibias vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16

* LAG ON Q
* At a blocker's peaks the mirror inputs carry about 135 uA, and their gm lifted the loop's
* crossover into the poles at q, a and the mirror gates, so q rang near 230 to 300 MHz. The
* series RC puts a pole near 58 MHz and a zero near 330 MHz on q, and above them the fast path
* keeps about a sixth of its gain. Lags of 9.5 kohm with 0.12 pF and 2.8 kohm with 0.18 pF left
* 29 and 8 mV of ringing on the outputs during the burst at slow_cold.
XRlag_p q_p lq_p vss sky130_fd_pr__res_high_po w=0.69 l=3.2 ; 2.0 kohm, about a sixth of Rq and Rlag in series
XClag_p lq_p vss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6 ; 0.24 pF, bottom plate on vss
XRlag_n q_n lq_n vss sky130_fd_pr__res_high_po w=0.69 l=3.2 ; as Rlag_p
XClag_n lq_n vss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6 ; as Clag_p

* WAKE-UP PRECHARGE
* During reset 100 uA more flows into each X, which brings X to its operating point well
* inside the reset phase. The boost loop holds X, so the NMOS mirror takes the extra current.
XMrst_ip rst_b cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMrst_in rst_b cm_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMpre_src_p pre_p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=48 ad=20.88 as=21.75 pd=157.92 ps=164.5 ; 100 uA
XMpre_on_p x_p rst_b pre_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XMpre_src_n pre_n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=48 ad=20.88 as=21.75 pd=157.92 ps=164.5
XMpre_on_n x_n rst_b pre_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* POWER-DOWN SWITCHES
XMgp_off_p gp_p bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMgp_off_n gp_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMa_off_p a_p bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMa_off_n a_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMgn_off_p gn_p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMgn_off_n gn_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMx_off_p x_p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
XMx_off_n x_n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends

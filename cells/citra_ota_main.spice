.subckt citra_ota_main vdd vss inp inn outp outn vocm ibias bias_en cm_rst

* ENABLE LOGIC
XMen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrst_p rst_b cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst_n rst_b cm_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
XMb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=20 ad=15.95 as=17.55 pd=115.8 ps=127.4 ; 50 uA, 0.45 mA/mm like every mirror below
XMb_off ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* The wells sit on the tail, which saves about 30 mV of source-gate voltage.
* L = 0.35 um lowers the source-gate voltage by about 35 mV against 0.5 um, and with 2.7 mm a
* side the gate and drain capacitance no longer sets the loop's phase above 100 MHz. With the
* first cut's 4 mm pair at L = 0.5 um the gain margin at fast_cold was 7.2 dB.
XMtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=990 l=0.5 nf=200 m=2 ad=143.5 as=145 pd=1048 ps=1058 ; 0.90 mA
XMin_p cp inp tail tail sky130_fd_pr__pfet_01v8 w=900 l=0.35 nf=180 m=3 ad=130.5 as=131.9 pd=952.2 ps=962.8 ; 2.7 mm a side, en 2.4 nV/rtHz with flicker
XMin_n cn inn tail tail sky130_fd_pr__pfet_01v8 w=900 l=0.35 nf=180 m=3 ad=130.5 as=131.9 pd=952.2 ps=962.8

* CASCODES
* Gates on vss place the pair drains one source-gate voltage above vss, which tracks the
* pair over temperature and lifts the first-stage gain past 60 dB.
XMcas_p x1p vss cp vdd sky130_fd_pr__pfet_01v8 w=300 l=0.3 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 ; 300/0.3 um, L = 0.3 um for 62 dB at the hot corners
XMcas_n x1n vss cn vdd sky130_fd_pr__pfet_01v8 w=300 l=0.3 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328

* FIRST-STAGE LOADS
* The whole load is under common-mode control. The source resistors drop about 0.22 V and
* divide the load flicker current by 1 + gm Rs, so the pair dominates the input noise.
XMld_p x1p gcm slp vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; 120/1 um, 40% of the gate area of 160/2 um, for a fast gcm node
XRld_p slp vss vss sky130_fd_pr__res_high_po w=2.85 l=3.3 ; 520 ohm degeneration
XMld_n x1n gcm sln vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XRld_n sln vss vss sky130_fd_pr__res_high_po w=2.85 l=3.3
* 20 uA into x1 removes the DC solution with the pair cut off and the outputs at vdd
XMbl_p x1p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16 ; 20 uA bleed
XMbl_n x1n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
XMx1p_off x1p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx1n_off x1n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE
* Class AB: x1 drives the NMOS directly and the PMOS through Cab, so both devices give gm for
* the same current. A feed-forward pair in place of the PMOS drive, as
* in section 4.3 of "Design of a 20 MHz Transimpedance Low-Pass Filter with an Adapted 3rd Order
* Inverse Chebyshev Response", gave more gain margin but 27 mS at 4.0 mA and 35% more output
* impedance, so it was not kept.
XMo_p outp x1p vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.18 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4 ; 600/0.18 um, short L for its output pole
XMo_n outn x1n vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.18 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4
XMsrc_p outp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.18 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4 ; 600/0.18 um, 24:1 of its diode, small gate for Cab to drive
XMsrc_n outn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.18 nf=120 ad=87 as=88.45 pd=634.8 ps=645.4

* CLASS AB BIAS
* The PMOS diode has the output devices' length and finger width, so it needs its own
* 50 uA, turned round through an NMOS mirror.
XMab_s nab ibias vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=20 ad=15.95 as=17.55 pd=115.8 ps=127.4 ; 50 uA
XMab_nd nab nab vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMab_ns gab nab vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMab_pd gab gab vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.18 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74 ; diode of the output PMOS
XMab_off gab bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnab_off nab en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLASS AB COUPLING
* gp follows x1 through Cab above about 100 kHz and rests at the diode voltage below it
XCab_p gpp x1p sky130_fd_pr__cap_mim_m3_1 w=60 l=60 ; 7.2 pF, 0.89 of x1 reaches the PMOS gate
XCab_n gpn x1n sky130_fd_pr__cap_mim_m3_1 w=60 l=60
Cab_bot_p x1p vss 0.11p
Cab_bot_n x1n vss 0.11p
XRab_p gab gpp vss sky130_fd_pr__res_high_po w=0.35 l=215 ; 200 kohm to the diode voltage
XRab_n gab gpn vss sky130_fd_pr__res_high_po w=0.35 l=215
* gsh shorts Rab so the gates settle within the reset phase. The gates start above vdd,
* kicked up by x1 through Cab as the bias comes up, so the switch is a transmission gate.
* At 2 um the gates were still 50 mV below the diode voltage when the short opened at slow_hot.
XMab_rst_p gpp gsh gab vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMab_rst_n gpn gsh gab vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMab_rstb_p gpp gsh_b gab vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMab_rstb_n gpn gsh_b gab vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* DELAYED RELEASE OF THE GATE SHORT
* While cm_rst is high x1 need not sit at its final voltage: the reset current is more than
* the loads can take, so the CMFB sits at its limit, and at slow_hot x1 rose to 1.49 V with
* the outputs on vss. Released with cm_rst, the gates took x1's fall through Cab, and both output devices
* conducted up to 18 mA a side, decaying with Rab Cab. gsh holds the short about 0.4 us
* longer, until x1 has settled, and the gates then start from the diode voltage.
XMdl_up dly_r cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRdl dly_r dly vss sky130_fd_pr__res_high_po w=0.35 l=215 ; 200 kohm
XCdl dly vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 ; 3 pF, dly crosses the inverter's threshold about 0.4 us after cm_rst falls
XMdl_dn dly cm_rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; discharges dly at once when cm_rst rises
XMgsh_p gsh dly vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgsh_n gsh dly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgshb_p gsh_b gsh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgshb_n gsh_b gsh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgp_off_p gpp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp_off_n gpn bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
* 4.9 pF Miller capacitors for about 185 MHz at typical. With the wire loads 4.35 pF left the
* loop 45 degrees at fast_cold, and 4.7 pF 45.5 degrees at slow_devices_low_rc. Rz is a few
* times 1/gm of the output stage, so its zero sits near the output pole and the loop gain does
* not flatten above it.
* Rz = 0 left 38 deg and 5.7 dB at fast_cold. The first cut's 370 ohm flattened the loop gain
* until it crossed unity again near 530 MHz.
XRz_p x1p zp vss sky130_fd_pr__res_high_po w=5.73 l=0.32 ; 91 ohm
XCc_p outp zp sky130_fd_pr__cap_mim_m3_1 w=49.4 l=49.4 ; 4.9 pF Miller capacitor
Cbp_p zp vss 0.065p
XRz_n x1n zn vss sky130_fd_pr__res_high_po w=5.73 l=0.32
XCc_n outn zn sky130_fd_pr__cap_mim_m3_1 w=49.4 l=49.4
Cbp_n zn vss 0.065p

* COMMON-MODE SENSE
* 20 kohm a side, bypassed so the error-pair gates add no pole near the CM crossover
XRs_p outp sense vss sky130_fd_pr__res_high_po w=0.69 l=40 ; 20 kohm CM sense, little load on the output
XRs_n outn sense vss sky130_fd_pr__res_high_po w=0.69 l=40
XCs_p outp sense sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF bypass of the sense resistor
XCs_n outn sense sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Cs_bot sense vss 0.03p

* COMMON-MODE ERROR AMPLIFIER
* The tail is split and Re_deg joins the two sources, as in the feedback amplifier, which
* cuts the error-pair gm by about five. With the smaller Cc the CM loop otherwise crosses
* near 50 MHz, above the pole at gcm.
XMe_tail_s etail_s ibias vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=0.5 nf=52 ad=37.7 as=39.15 pd=275.1 ps=285.7 ; 115 uA a side
XMe_tail_r etail_r ibias vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=0.5 nf=52 ad=37.7 as=39.15 pd=275.1 ps=285.7
XRe_deg etail_s etail_r vss sky130_fd_pr__res_high_po w=1 l=11.14 ; 4 kohm
XMe_s gcm sense etail_s etail_s sky130_fd_pr__pfet_01v8 w=600 l=0.35 nf=120 ad=87.0 as=88.45 pd=634.8 ps=645.4 ; L = 0.35 um keeps the error tails 50 mV out of triode at slow_cold
XMe_r edump vocm etail_r etail_r sky130_fd_pr__pfet_01v8 w=600 l=0.35 nf=120 ad=87.0 as=88.45 pd=634.8 ps=645.4
* diodes at 1:4 of the loads, each degenerated by four copies of Rld so the ratio holds at every corner
XMe_d gcm gcm sgcm vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 ; 1:4 of the loads, a low-impedance gcm node
XMe_dd edump edump sedump vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XRe_d1 sgcm sgcm1 vss sky130_fd_pr__res_high_po w=2.85 l=3.3
XRe_d2 sgcm1 sgcm2 vss sky130_fd_pr__res_high_po w=2.85 l=3.3
XRe_d3 sgcm2 sgcm3 vss sky130_fd_pr__res_high_po w=2.85 l=3.3
XRe_d4 sgcm3 vss vss sky130_fd_pr__res_high_po w=2.85 l=3.3
XRe_dd1 sedump sedump1 vss sky130_fd_pr__res_high_po w=2.85 l=3.3
XRe_dd2 sedump1 sedump2 vss sky130_fd_pr__res_high_po w=2.85 l=3.3
XRe_dd3 sedump2 sedump3 vss sky130_fd_pr__res_high_po w=2.85 l=3.3
XRe_dd4 sedump3 vss vss sky130_fd_pr__res_high_po w=2.85 l=3.3
XMgcm_off gcm en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE RESET
* During reset 150 uA more flows into each first-stage output, and the CMFB, still closed,
* sinks it in the loads. The output stage then pulls the outputs off the vdd rail even when
* the next stage held them there and the input pair is cut off.
XMr_src_p rsp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.5 nf=66 ad=47.85 as=49.3 pd=349.2 ps=359.8 ; 150 uA
XMr_on_p x1p rst_b rsp vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; reset switch
XMr_src_n rsn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=330 l=0.5 nf=66 ad=47.85 as=49.3 pd=349.2 ps=359.8
XMr_on_n x1n rst_b rsn vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* WIRE LOADS
* 108 fF and 0.054 fF per um of attached device width a net, the line that the drawn
* differentiator's extraction gives; written by python3 -m design.wire_loads loads
Ccn_wire cn vss 270f
Ccp_wire cp vss 270f
Cdly_wire dly vss 108f
Cdly_r_wire dly_r vss 108f
Cedump_wire edump vss 142f
Cen_b_wire en_b vss 108f
Cetail_r_wire etail_r vss 154f
Cetail_s_wire etail_s vss 154f
Cgab_wire gab vss 111f
Cgcm_wire gcm vss 155f
Cgpn_wire gpn vss 141f
Cgpp_wire gpp vss 141f
Cgsh_wire gsh vss 109f
Cgsh_b_wire gsh_b vss 109f
Cnab_wire nab vss 115f
Crsn_wire rsn vss 126f
Crsp_wire rsp vss 126f
Crst_b_wire rst_b vss 109f
Csedump_wire sedump vss 110f
Csedump1_wire sedump1 vss 108f
Csedump2_wire sedump2 vss 108f
Csedump3_wire sedump3 vss 108f
Csense_wire sense vss 140f
Csgcm_wire sgcm vss 110f
Csgcm1_wire sgcm1 vss 108f
Csgcm2_wire sgcm2 vss 108f
Csgcm3_wire sgcm3 vss 108f
Csln_wire sln vss 114f
Cslp_wire slp vss 114f
Ctail_wire tail vss 507f
Cx1n_wire x1n vss 166f
Cx1p_wire x1p vss 166f
Czn_wire zn vss 108f
Czp_wire zp vss 108f

.ends

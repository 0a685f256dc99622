.subckt citra_ota_fb vdd vss inp inn outp outn vocm ibias bias_en cm_rst

* ENABLE LOGIC
XMen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrst_p rst_b cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst_n rst_b cm_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
XMb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=20 ad=15.95 as=17.55 pd=115.8 ps=127.4 ; 50 uA, 0.45 mA/mm like every L = 0.5 um mirror below
XMb_off ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output PMOS bias diode, fed through an NMOS mirror
XMbs nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=55 l=0.5 nf=10 ad=7.975 as=9.57 pd=57.9 ps=69.48 ; 25 uA
XMbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMbm pb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMbo pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 1:28 of the output PMOS at its own L
XMnb_off nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb_off pb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* W = 4 mm a side holds 0.1 mA/mm, near weak inversion, for the tail headroom at vocm = 0.25 vdd
* The wells sit on the tail, which saves about 30 mV of source-gate voltage.
XMtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=880 l=0.5 nf=160 m=2 ad=127.6 as=129.2 pd=926.4 ps=938 ; 0.8 mA
XMin_p cp inp tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=200 m=4 ad=145 as=146.4 pd=1058 ps=1069 ; 4 mm a side, L = 0.5 um: en 2.4 nV/rtHz with flicker
XMin_n cn inn tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=200 m=4 ad=145 as=146.4 pd=1058 ps=1069

* CASCODES
* Gates on vss place the pair drains one source-gate voltage above vss, which tracks the
* pair over temperature and lifts the first-stage gain past 60 dB into the resistive load.
XMcas_p x1p vss cp vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=200 ad=145 as=146.4 pd=1058 ps=1069 ; 1 mm, lifts the pair output resistance
XMcas_n x1n vss cn vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=200 ad=145 as=146.4 pd=1058 ps=1069

* FIRST-STAGE LOADS
* The whole load is under common-mode control. The source resistors drop about 0.18 V and
* divide the load flicker current by 1 + gm Rs, so the pair dominates the input noise.
XMld_p x1p gcm slp vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; 160/2 um, L = 2 um and degeneration for low flicker
XRld_p slp vss vss sky130_fd_pr__res_high_po w=2.85 l=2.69 ; 450 ohm degeneration
XMld_n x1n gcm sln vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XRld_n sln vss vss sky130_fd_pr__res_high_po w=2.85 l=2.69
* 20 uA into x1 removes the DC solution with the pair cut off and the outputs at vdd
XMbl_p x1p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16 ; 20 uA bleed
XMbl_n x1n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
XMx1p_off x1p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx1n_off x1n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE
* Class AB: the PMOS gate follows x1 through Cab above about 1.1 MHz and rests at Mbo's gate
* voltage below it, so both devices give gm in the stopband. At DC the PMOS is a current source
* and the CMFB sets the NMOS to match it.
XMo_p outp x1p vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.18 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42 ; 480/0.18 um, 0.8 mA near weak inversion for gm, short L for its output pole
XMo_n outn x1n vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.18 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42
XMsrc_p outp gp_p vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=112 ad=81.2 as=82.65 pd=592.48 ps=603.06 ; 560/0.25 um, 0.8 mA, a fifth of the gate capacitance of L = 0.5 um
XMsrc_n outn gp_n vdd vdd sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=112 ad=81.2 as=82.65 pd=592.48 ps=603.06

* CLASS AB COUPLING
* L = 0.25 um in Msrc and Mbo keeps the output current within 7% over the corners. At
* L = 0.18 um drain-induced barrier lowering nearly doubled it at fast_hot.
XCab_p gp_p x1p sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, 82% of x1 reaches the PMOS gate at 6 MHz
XCab_n gp_n x1n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Cabb_p x1p vss 0.075p
Cabb_n x1n vss 0.075p
* Rg is 25 kohm, not the 150 kohm of the differentiator's gates. With 150 kohm the gates were
* still settling 1 us after the reset, and the output common mode with them.
XRg_p pb gp_p vss sky130_fd_pr__res_high_po w=0.35 l=26.8 ; 25 kohm to the diode voltage
XRg_n pb gp_n vss sky130_fd_pr__res_high_po w=0.35 l=26.8
* cm_rst shorts Rg so the gates settle within the reset phase
XMg_rst_p gp_p cm_rst pb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg_rst_n gp_n cm_rst pb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgp_off_p gp_p bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgp_off_n gp_n bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPENSATION
* Cc = 7.5 pF gives about 106 MHz of GBW at typical. At 5.5 pF (140 MHz) the filter oscillated
* at 20 MHz with the first-cut main amplifier, whose outputs then see Cx into a good virtual
* ground. The loop through the differentiator reaches -180 degrees near 33 MHz at fast_hot, and
* Rz = 165 ohm lends it phase there. More Rz peaks with the x1 capacitance near 300 MHz: 215 ohm
* left the biquad's own loop 5.0 dB of gain margin at the cold crossings at 1.98 V.
XRz_p x1p zp vss sky130_fd_pr__res_high_po w=5.73 l=1.63 ; 165 ohm
XCc_p outp zp sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2 ; 7.5 pF Miller capacitor
Cbp_p zp vss 0.11p
XRz_n x1n zn vss sky130_fd_pr__res_high_po w=5.73 l=1.63
XCc_n outn zn sky130_fd_pr__cap_mim_m3_1 w=61.2 l=61.2
Cbp_n zn vss 0.11p

* COMMON-MODE SENSE
* 20 kohm a side, bypassed so the error-pair gates add no pole near the CM crossover
XRs_p outp sense vss sky130_fd_pr__res_high_po w=0.69 l=40 ; 20 kohm CM sense, little load on the output
XRs_n outn sense vss sky130_fd_pr__res_high_po w=0.69 l=40
XCs_p outp sense sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF bypass of the sense resistor
XCs_n outn sense sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Cs_bot sense vss 0.10p

* COMMON-MODE ERROR AMPLIFIER
* The small Cc raises the CM crossover with the differential one. The diodes at 1:4 of the
* loads halve the resistance at gcm, whose pole set the CM margin at 1:8, and the 14 kohm
* between the halves of the split tail keeps the crossover below that pole. The wide error pair
* keeps its tails 57 mV out of triode at slow_cold.
XMe_tail_s etail_s ibias vdd vdd sky130_fd_pr__pfet_01v8 w=231 l=0.5 nf=42 ad=33.495 as=35.09 pd=243.18 ps=254.76 ; 105 uA a side, a quarter of the load current
XMe_tail_r etail_r ibias vdd vdd sky130_fd_pr__pfet_01v8 w=231 l=0.5 nf=42 ad=33.495 as=35.09 pd=243.18 ps=254.76
XRe_deg etail_s etail_r vss sky130_fd_pr__res_high_po w=1 l=41.72 ; 14 kohm
XMe_s gcm sense etail_s etail_s sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98 ; 800 um error pair, low source-gate voltage and offset against vocm
XMe_r edump vocm etail_r etail_r sky130_fd_pr__pfet_01v8 w=800 l=0.5 nf=160 ad=116 as=117.45 pd=846.4 ps=856.98
* diodes at 1:4 of the loads, degenerated by 4 times Rs so the mirror holds its ratio
XMe_d gcm gcm sgcm vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 ; 1:4 of the loads
XMe_dd edump edump sedump vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
XRe_d sgcm vss vss sky130_fd_pr__res_high_po w=1 l=4.3 ; 4 times the load degeneration
XRe_dd sedump vss vss sky130_fd_pr__res_high_po w=1 l=4.3
XMgcm_off gcm en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE RESET
* x1p and x1n are tied to a 1:8 replica of the NMOS output device, fed only during reset, while
* the PMOS gates sit on Mbo. Here, unlike in the main amplifier, the outputs' common mode is
* held during reset through the T network and Rx by the main amplifier's outputs.
XMr_src rsrc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=220 l=0.5 nf=40 ad=31.9 as=33.495 pd=231.6 ps=243.18 ; 100 uA
XMr_on rref rst_b rsrc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMr_d rref rref vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.18 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; 1:8 of Mo
XMr_sp x1p cm_rst rref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr_sn x1n cm_rst rref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
* 108 fF and 0.054 fF per um of attached device width a net, the line that the drawn
* differentiator's extraction gives; written by python3 -m design.wire_loads loads
Ccn_wire cn vss 378f
Ccp_wire cp vss 378f
Cedump_wire edump vss 153f
Cen_b_wire en_b vss 108f
Cetail_r_wire etail_r vss 164f
Cetail_s_wire etail_s vss 164f
Cgcm_wire gcm vss 171f
Cgp_n_wire gp_n vss 138f
Cgp_p_wire gp_p vss 138f
Cnb_wire nb vss 112f
Cpb_wire pb vss 110f
Crref_wire rref vss 112f
Crsrc_wire rsrc vss 120f
Crst_b_wire rst_b vss 109f
Csedump_wire sedump vss 110f
Csense_wire sense vss 151f
Csgcm_wire sgcm vss 110f
Csln_wire sln vss 117f
Cslp_wire slp vss 117f
Ctail_wire tail vss 635f
Cx1n_wire x1n vss 199f
Cx1p_wire x1p vss 199f
Czn_wire zn vss 108f
Czp_wire zp vss 108f

.ends

.subckt citra_ota_fb vdd vss inp inn outp outn vocm ibias bias_en cm_rst

* ENABLE LOGIC
XMen_p en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMen_n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMrst_p rst_b cm_rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrst_n rst_b cm_rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIAS
XMb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=110 l=0.5 nf=20 ad=15.95 as=17.55 pd=115.8 ps=127.4 ; 50 uA, 0.45 mA/mm like every mirror below
XMb_off ibias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* W = 4 mm a side holds 0.11 mA/mm, near weak inversion, for the tail headroom at vocm = 0.25 vdd
* The wells sit on the tail, which saves about 30 mV of source-gate voltage.
XMtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=990 l=0.5 nf=200 m=2 ad=143.5 as=145 pd=1048 ps=1058 ; 0.90 mA
XMin_p cp inp tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=200 m=4 ad=145 as=146.4 pd=1058 ps=1069 ; 4 mm a side, 0.45 mA, L = 0.5 um: en 2.2 nV/rtHz with flicker
XMin_n cn inn tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=200 m=4 ad=145 as=146.4 pd=1058 ps=1069

* CASCODES
* Gates on vss place the pair drains one source-gate voltage above vss, which tracks the
* pair over temperature and lifts the first-stage gain past 60 dB into the resistive load.
XMcas_p x1p vss cp vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=200 ad=145 as=146.4 pd=1058 ps=1069 ; 1 mm, lifts the pair output resistance
XMcas_n x1n vss cn vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=200 ad=145 as=146.4 pd=1058 ps=1069

* FIRST-STAGE LOADS
* The whole load is under common-mode control. The source resistors drop about 0.2 V and
* divide the load flicker current by 1 + gm Rs, so the pair dominates the input noise.
XMld_p x1p gcm slp vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; 160/2 um, L = 2 um and 0.2 V of degeneration for low flicker
XRld_p slp vss vss sky130_fd_pr__res_high_po w=2.85 l=2.69 ; 450 ohm degeneration
XMld_n x1n gcm sln vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XRld_n sln vss vss sky130_fd_pr__res_high_po w=2.85 l=2.69
* 20 uA into x1 removes the DC solution with the pair cut off and the outputs at vdd
XMbl_p x1p ibias vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16 ; 20 uA bleed
XMbl_n x1n ibias vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
XMx1p_off x1p en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMx1n_off x1n en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT STAGE
XMo_p outp x1p vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328 ; 300/0.18 um, 0.9 mA, short L for its output pole
XMo_n outn x1n vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.18 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
XMsrc_p outp ibias vdd vdd sky130_fd_pr__pfet_01v8 w=990 l=0.5 nf=180 m=2 ad=143.5 as=145.1 pd=1042 ps=1054 ; 0.9 mA into each output
XMsrc_n outn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=990 l=0.5 nf=180 m=2 ad=143.5 as=145.1 pd=1042 ps=1054

* OUTPUT LOAD
* 20 pF a side damps the output stage's local Miller loop near 300 MHz. With the differentiator's
* smaller C_M as its only load, the biquad's own loop came within 1.4 dB of oscillating there
* at slow_cold.
XClp outp vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCln outn vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* COMPENSATION
* 18 pF Miller capacitors, Rz moves the zero into the left half plane near 28 MHz
* Cc trades the stopband against the filter's outer and main loops, which lose phase as this
* amplifier speeds up. With the first network, below 18 pF the outer loop fell under 60 deg.
* Rz must stay near 370 ohm because larger values ring with the x1 capacitance near 300 MHz.
XRz_p x1p zp vss sky130_fd_pr__res_high_po w=2.85 l=1.99 ; 370 ohm, nulling zero near 28 MHz
XCc_p outp zp sky130_fd_pr__cap_mim_m3_1 w=94.9 l=94.9 ; 18 pF Miller capacitor
Cbp_p zp vss 0.27p
XRz_n x1n zn vss sky130_fd_pr__res_high_po w=2.85 l=1.99
XCc_n outn zn sky130_fd_pr__cap_mim_m3_1 w=94.9 l=94.9
Cbp_n zn vss 0.27p

* COMMON-MODE SENSE
* 20 kohm a side, bypassed so the error-pair gates add no pole near the CM crossover
* 3.2 pF a side wins back about 4 deg of CM margin that the smaller Cc costs.
XRs_p outp sense vss sky130_fd_pr__res_high_po w=0.69 l=40 ; 20 kohm CM sense, little load on the output
XRs_n outn sense vss sky130_fd_pr__res_high_po w=0.69 l=40
XCs_p outp sense sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF bypass of the sense resistor
XCs_n outn sense sky130_fd_pr__cap_mim_m3_1 w=40 l=40
Cs_bot sense vss 0.10p

* COMMON-MODE ERROR AMPLIFIER
* The tail is split and Re_deg joins the two sources, which cuts the error-pair gm by about
* three at no headroom cost. The CM crossover then stays well below the pole at gcm.
XMe_tail_s etail_s ibias vdd vdd sky130_fd_pr__pfet_01v8 w=123.75 l=0.5 nf=25 ad=18.66 as=18.66 pd=136.2 ps=136.2 ; 48 uA a side
XMe_tail_r etail_r ibias vdd vdd sky130_fd_pr__pfet_01v8 w=123.75 l=0.5 nf=25 ad=18.66 as=18.66 pd=136.2 ps=136.2
XRe_deg etail_s etail_r vss sky130_fd_pr__res_high_po w=1 l=11.14 ; 4 kohm
XMe_s gcm sense etail_s etail_s sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8 ; 400 um error pair, low offset against vocm
XMe_r edump vocm etail_r etail_r sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8
* diodes at 1:8 of the loads, degenerated by 8 times Rs so the mirror holds its ratio
XMe_d gcm gcm sgcm vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 1:8 of the loads
XMe_dd edump edump sedump vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRe_d sgcm vss vss sky130_fd_pr__res_high_po w=1 l=9.91 ; 8 times the load degeneration
XRe_dd sedump vss vss sky130_fd_pr__res_high_po w=1 l=9.91
XMgcm_off gcm en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE RESET
* x1p and x1n are tied to a 1:9 replica of the output stage, fed only during reset. Here,
* unlike in the main amplifier, the outputs' common mode is held during reset through the T
* network and Rx by the main amplifier's outputs.
XMr_src rsrc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=220 l=0.5 nf=44 ad=31.9 as=33.35 pd=232.8 ps=243.3 ; 100 uA
XMr_on rref rst_b rsrc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMr_d rref rref vss vss sky130_fd_pr__nfet_01v8 w=33.33 l=0.18 nf=7 ad=5.523 as=5.523 pd=40.41 ps=40.41
XMr_sp x1p cm_rst rref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr_sn x1n cm_rst rref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends

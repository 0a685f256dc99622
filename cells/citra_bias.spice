.subckt citra_bias vdd vss iref bias_en vocm ib_main ib_fb ib_diff

* ENABLE INVERTER
XMinvp en_b bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinvn en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REFERENCE INPUT
* The series switch opens the reference path in power-down, so the bench source collapses
* onto its own supply and none of its current reaches vdd.
XMsw iref en_b nref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS, because an NMOS here had 0.82 V of gate drive at slow_cold and starved the reference
XMref nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; L = 2 um for matching, about 0.25 V overdrive
XMoff nref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; mirror gate to vss when off

* BIAS LINES, 50 UA EACH
* Five times the reference, so each line slews the users' mirror gates through the wake-up
* in a fraction of the bias phase even at slow_cold.
XMmain ib_main nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMfb ib_fb nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XMdiff ib_diff nptat vss vss sky130_fd_pr__nfet_01v8 w=264 l=1 nf=16 ad=38.28 as=43.07 pd=268.64 ps=302.22 ; 70 uA at 27 C from the PTAT line below

* LINES TO VDD IN POWER-DOWN
XMpmain ib_main bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpfb ib_fb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpdiff ib_diff bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cline_main ib_main vss 100f
Cline_fb ib_fb vss 100f
Cline_diff ib_diff vss 100f

* PTAT LINE FOR THE DIFFERENTIATOR
* The differentiator's boost loop gains about 6 dB from hot to cold at a fixed current. Its line
* comes from a beta multiplier instead of the reference, 49 uA at slow_cold to 97 uA at fast_hot,
* so the loop is quieter at the blocker's peaks when cold and holds X lower near 33 MHz when hot.
* 70 uA at typical rather than 50 buys the outer loop 0.5 dB at the hot corners for 0.6 mW.
XMp1 nptat nptat vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; weak inversion at 10 uA
XMp2 pp nptat sp vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86 ; 8 times XMp1
XRp sp vss vss sky130_fd_pr__res_high_po w=0.69 l=14 ; 7 kohm, n Ut ln 8 / 10 uA
XMp3 pp pp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 1:1 PMOS mirror, L = 1 um for its ratio
XMp4 nptat pp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* start-up: st is high until nptat carries current, and pulls pp down. A permanent kick from
* nref started the line at slow_cold only 2 us after the ramp, past the reset.
XMst_up st en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; under 2.4 uA at every corner
XMst_dn st nptat vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; holds st under 5 mV once the line runs
XMst_off st en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkick pp st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tens of uA into the mirror until then
XMpoff_n nptat en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpoff_p pp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* VOCM DIVIDER
* VOCM tracks 0.25 vdd. pfet_01v8 needs about 1.07 V of source-gate voltage at -40 C, so
* this is as high as the PMOS input pairs' tails can keep out of triode at 1.62 V. The
* Thevenin resistance of about 40 kohm is loaded by gates only.
XMvsw vtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.3 kohm in series with the divider
XRtop vtop vocm vss sky130_fd_pr__res_high_po w=1 l=491 ; 160 kohm
XRbot vocm vss vss sky130_fd_pr__res_high_po w=1 l=163 ; 53 kohm
XCvocm vocm vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF filters switching kick-back, 0.13 us with 40 kohm
Cvocm_wire vocm vss 100f

* WIRE LOADS
* 108 fF and 0.054 fF per um of attached device width a net, the line that the drawn
* differentiator's extraction gives; written by python3 -m design.wire_loads loads
Cen_b_wire en_b vss 109f
Cnptat_wire nptat vss 145f
Cnref_wire nref vss 111f
Cpp_wire pp vss 128f
Csp_wire sp vss 125f
Cst_wire st vss 110f
Cvtop_wire vtop vss 108f

.ends citra_bias

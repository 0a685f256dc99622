.subckt citra_biquad_network vss inp inn sump sumn outp outn

* INPUT ELEMENT, RX || (CX + RCX)
* Rcx ends the capacitive divider Cx / C2 above about 10 MHz, so B falls there and the loop
* through the differentiator has lost gain by 33 MHz, where the amplifiers have run out of phase.
XRxp inp sump vss sky130_fd_pr__res_high_po w=2.85 l=4.88 ; 701 ohm, noise sets it low
XRxn inn sumn vss sky130_fd_pr__res_high_po w=2.85 l=4.88
XCxp inp cxp sky130_fd_pr__cap_mim_m3_1 w=218.1 l=218.1 ; 95.1 pF, upper real zero of B
XCxn inn cxn sky130_fd_pr__cap_mim_m3_1 w=218.1 l=218.1
XRcxp cxp sump vss sky130_fd_pr__res_high_po w=14.6 l=5.47 ; 150 ohm
XRcxn cxn sumn vss sky130_fd_pr__res_high_po w=14.6 l=5.47
Cxp_bottom cxp vss 1.43p
Cxn_bottom cxn vss 1.43p

* T NETWORK
* C1 sits between the two midpoints, so each side sees twice its value in differential mode
* at a quarter of the area of two grounded capacitors.
XRt1p outp midp vss sky130_fd_pr__res_high_po w=2.85 l=1.75 ; 342 ohm, B(0) = 2 R / Rx = 1.0
XRt2p midp sump vss sky130_fd_pr__res_high_po w=2.85 l=1.75
XRt1n outn midn vss sky130_fd_pr__res_high_po w=2.85 l=1.75
XRt2n midn sumn vss sky130_fd_pr__res_high_po w=2.85 l=1.75
XC1 midp midn sky130_fd_pr__cap_mim_m3_1 w=434.7 l=434.7 ; 378 pF, twice that per side, sets the T network's zero
C1_bottom midn vss 5.67p

* FEEDBACK CAPACITOR C2
XC2p sump outp sky130_fd_pr__cap_mim_m3_1 w=73.5 l=73.5 ; 10.8 pF sets w0 with the T network
XC2n sumn outn sky130_fd_pr__cap_mim_m3_1 w=73.5 l=73.5
C2p_bottom outp vss 0.16p
C2n_bottom outn vss 0.16p

Csump_wire sump vss 50f
Csumn_wire sumn vss 50f

.ends citra_biquad_network

.subckt citra_biquad vdd vss inp inn outp outn vocm ibias bias_en cm_rst
* The amplifier's outn is the biquad's outp, so B(s) inverts from inp to outp.
Xamp vdd vss sump sumn outn outp vocm ibias bias_en cm_rst citra_ota_fb
Xnetwork vss inp inn sump sumn outp outn citra_biquad_network
.ends citra_biquad

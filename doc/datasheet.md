# CITRA datasheet

CITRA is the baseband filter of a duty-cycled 2.4 GHz receiver, a hard macro on SKY130 at 1.8 V.
It takes the differential current of a passive mixer at two virtual grounds and gives a
differential voltage at 60 dBohm (500 ohm per side) in a 2 MHz channel. Its response is a
third-order inverse Chebyshev low-pass. The notch, the zero of the transimpedance, lies between
3.0 MHz (slow_hot) and 5.1 MHz (fast_cold) over the corners and at 3.8 MHz at typical (ac bench
in the CI run of a6d73a2). A blocker at 6 MHz falls on the notch's rebound, where the same run
rejects it by 21.0 dB or more at every corner. A first-order RF || CF stage
around the main amplifier carries the band, and an active path in its feedback (a biquad around
the feedback amplifier, driving a V-I differentiator) returns the blocker current to the virtual
grounds. The differentiator's gain-boost loop has a lag on its fast node and a PTAT bias line,
so a 300 uA-peak blocker burst leaves no ringing above 50 MHz after it. A power-down pin stops
every bias current, and a SystemVerilog sequencer clocked at 32 MHz wakes the filter in 2.3 us.

## Block diagram

```
            +---------------------- RF 500 ohm || CF 182 pF -----------------------+
            |                                                                      |
 inp/inn ---+--> [ main amplifier ] --+------------------------------------------> outp/outn
            |    two-stage, class AB  |
            |    output, PMOS input   +--> [ biquad: feedback amplifier,          ]
            |                              [ Rx || (Cx + Rcx) in, T network || C2 ]
            |                                            |
            |                                         R_iso
            |                                            |
            +<-- 2 x i --- [ V-I differentiator: C_M into a gain-boosted mirror ] <+
                           [ and a lag on the boost loop's fast node            ]

 iref --> [ bias, PTAT line, power-down, VOCM = vdd/4 ]   clk, rst_n, pd --> [ sequencer ] --> ready
                  ^ bias_en, cm_rst, clamp <------------------------------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | mixer current, virtual grounds at VOCM = vdd/4 |
| outp, outn | output | differential voltage, common mode at VOCM |
| iref | input | 10 uA reference current, opened in power-down |
| clk | input | 32 MHz wake-up clock |
| rst_n | input | asynchronous reset, active low. The sequencer has no power-on reset. Hold pd high or rst_n low while the supply rises. |
| pd | input | power-down, active high. Hold pd high, or rst_n low, while the supply rises. |
| ready | output | high once the filter has settled after power-down |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference current into iref | | 10 | | uA |
| wake-up clock | | 32 | | MHz |
| load on each output | | 1 pF to ground and 10 kohm of poly resistor (res_high_po) to the next stage's bias node at 0.7 V | | |
| source at each input | | Norton current, 1 Mohm | | |

The five corners pair the devices with the passives and the supply: typical (tt, 1.8 V, 27 C),
slow_hot and slow_cold (ss, 1.62 V, 85 C and -40 C, high poly resistance and MIM capacitance),
fast_cold and fast_hot (ff, 1.98 V, -40 C and 85 C, low passives).

## Electrical characteristics

Figures are from `signoff run signoff/citra.toml` in the CI run of a6d73a2, whose circuit is the
one described here. Every filter figure simulates the whole macro with the differentiator's
extracted netlist and the other analog cells from their schematics with estimated wire loads
(source E in the table). The power-down row also simulates the sequencer's kit cells, from their
schematic netlists with no wiring capacitance. The running clock charges that wiring in
power-down, so a drawn sequencer draws more than the row's figure. Min, typ and max are over the
corners that the row is judged at, and typ is the typical corner.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|
| transimpedance, differential | 500 kHz tone after wake-up | 58.42 | 59.85 | 61.05 | 57.5 to 62.5 (59.5 to 60.5 at typical) | dBohm | E |
| -3 dB bandwidth | | 1.569 | 2.026 | 2.706 | 1.6 to 2.6 | MHz | E |
| rejection at 6 MHz | against 100 kHz | 21.07 | 21.79 | 26.75 | at least 20 | dB | E |
| stopband, 6 to 30 MHz | least attenuation against 100 kHz | 15.98 | 17.56 | 18.92 | at least 20 (project's stretch row) | dB | E |
| tone shift under a blocker | 10 uA at 500 kHz beside 300 uA peak at 6 MHz | 0.004 | 0.010 | 0.016 | at most 1 | dB | E |
| input-referred current noise | 1 MHz, typical and slow_hot | 8.00 | 8.00 | 8.86 | at most 10 | pA/rtHz | E |
| differential input impedance | largest from 1 kHz to 6 MHz | 6.41 | 7.97 | 9.29 | at most 40 (stretch) | ohm | E |
| active power | typical, filtering the tone | | 16.10 | | at most 17 | mW | E |
| power-down supply current | clock running, sequencer's kit cells without wiring | 0.205 | 0.233 | 0.668 | at most 5 | uA | E |
| wake-up time | pd release to ready | 2.313 | 2.313 | 2.314 | at most 3 | us | E |
| output common mode at ready | distance from its final value | 0.001 | 0.011 | 0.110 | at most 10 | mV | E |
| output offset | 30 fixed-seed mismatch samples, typical, 3 sigma | -3.87 | | 2.87 | -20 to 20 | mV | E |
| phase margin, main loop | | 49.1 | 57.5 | 64.0 | at least 45 | deg | E |
| phase margin, feedback amplifier and active path | worse of the two | 47.7 | 48.6 | 49.4 | at least 45 | deg | E |
| phase margin, common-mode loops | main, feedback | 49.6 | 57.0 | 73.0 | at least 45 | deg | E |
| phase margin, differentiator's gain boost | | 50.1 | 58.6 | 66.0 | at least 45 | deg | E |
| gain margin, worst of six loops | | 6.72 | 7.43 | 8.06 | at least 6 (project's row) | dB | E |
| bias start-up | branch error 2 us after a 1 us supply ramp | 0.20 | 0.45 | 0.51 | at most 5 | pct | E |
| content above 50 MHz after the reset release | differential, peak to peak, 0.70 to 0.95 us | 0.024 | 0.027 | 0.030 | at most 1 (project's row) | mV | E |
| content above 50 MHz during a blocker burst | 300 uA peak at 6 MHz, differential, peak to peak | 0.32 | 0.47 | 0.69 | at most 5 (project's row) | mV | E |
| content above 50 MHz after the burst | differential, peak to peak, 0.1 to 0.5 us after it | 0.005 | 0.007 | 0.012 | at most 1 (project's row) | mV | E |
| supply current after the burst | change against before it | 0.24 | 0.25 | 0.36 | at most 1 (project's row) | pct | E |
| model against transistors, 6 MHz rejection | absolute difference at the same corner | 0.000 | 0.000 | 0.246 | at most 1.5 | dB | M |
| sequencer, failed checks | seqsim, 306 checks | | 0 | | 0 | | L |
| sequencer, output bits unknown after reset | Icarus, four-state | | 0 | | 0 | | L |
| sequencer, route violations | stock OpenROAD flow, sky130_fd_sc_hd | | 0 | | 0 | | L |
| sequencer, worst setup slack | 32 MHz, slow and fast Liberty, 5% derate | | 14.87 | | at least 0 | ns | L |
| sequencer, worst hold slack | 32 MHz, slow and fast Liberty, 5% derate | | 0.149 | | at least 0 | ns | L |

The common-mode content above 50 MHz is at most 0.014 mV after the release, 0.33 mV during the
burst and 0.001 mV after it, in the same run. The same burst on the schematics, with every cell's
estimated wire loads, reads at most 0.78 mV during the burst (Burst on the schematics).

Source M is the Verilog-A model (model/citra_tia.va, compiled by OpenVAF) with its parameters
taken at the same corner from the blocks' own simulations, against the transistor filter in the
same ac bench. Source L is the sequencer's logic simulation and flow (the seqsim and seqflow benches). Both
sources are from the same CI run.

The differentiator's own row, the transadmittance error at 6 MHz on its extracted netlist, is 2.7
to 8.9% against 10% (signoff/vi_diff.toml in the same run).

## Power-down and wake-up

pd high resets the sequencer asynchronously and holds the filter off: bias_en low opens every
bias line and the reference, cm_rst and clamp are asserted, and ready is low. The clock is gated
in power-down, so only the clock pins of the clock-gate cell and of the synchroniser's or2b cell
toggle. After pd falls, the sequencer counts the phases below on the 32 MHz clock.

| Phase | Cycles | bias_en | cm_rst | clamp | ready |
|---|---|---|---|---|---|
| power-down | | 0 | 1 | 1 | 0 |
| synchroniser | 3 | 0 | 1 | 1 | 0 |
| bias | 40 | 1 | 1 | 1 | 0 |
| common-mode release | 16 | 1 | 0 | 1 | 0 |
| settle | 16 | 1 | 0 | 0 | 0 |
| ready | | 1 | 0 | 0 | 1 |

The sequencer has no power-on reset. Hold pd high or rst_n low while the supply rises. Otherwise
its flops start in any state, and ready can stay high with bias_en low, the filter unbiased,
until pd or rst_n is pulsed, because the counter's clock gate opens only while ready is low.

The sequencer's own bench (seqsim, Icarus Verilog around a behavioural model of the analog top)
makes 306 checks: the phases in order with their lengths, ready within 3 us, the safe state at
once on pd or rst_n in every phase of the wake-up, no activity while the clock is stopped in
power-down, and back-to-back cycles. All pass, and no output bit is unknown after reset. In the
stock OpenROAD flow on sky130_fd_sc_hd (seqflow, 47 cells in a 70 by 70 um die) the routed
sequencer has no violation, 14.87 ns of setup slack and 0.149 ns of hold slack at the slow and
fast Liberty corners with a 5% derate (source L in the table above).

The wake-up is 75 cycles of the clock (2.34 us). The system bench, with the sequencer
co-simulated and two copies of the macro whose next stage starts from either rail, reads 2.313
us from pd release to ready at every corner, with the output common mode within 0.11 mV of its
final value.

## Curves

Transimpedance at the five corners, with the bandwidth window and the 6 MHz point (ac bench, CI
run of a6d73a2, `make datasheet-plots`):

![transimpedance](datasheet_transimpedance.png)

Differential input impedance (same run):

![input impedance](datasheet_input_impedance.png)

Input-referred noise, and each block's share at 1 MHz at typical (noise bench, same run):

![noise](datasheet_noise.png)

Wake-up at typical, both starts of the next stage's bias (system bench, same run):

![wake-up](datasheet_wakeup.png)

Two-tone spectra of both outputs through the Verilog-A model, the 300 uA peak blocker at 6 MHz
beside the 10 uA tone at 500 kHz, an 80 us coherent record at each corner with that corner's
parameters (`make spectra` on the model of a3fc03d; the tone reads 4.2 to 5.6 mV and the
blocker 9.8 to 15.6 mV at each output):

![two-tone spectra](citra_model_spectra.png)

At typical the model follows the transistors within 0.1 dB up to 2.5 MHz and within 0.16 dB
from 6 to 20 MHz, but it differs by up to 1.5 dB at the notch and 1.8 dB between 20 and 100 MHz
(the model bench's ac records in the CI run of a6d73a2), and it carries no noise, power-down or
large-signal class AB behaviour.

## Layout

The V-I differentiator is drawn (layout/citra_vi_diff.tcl): the NMOS and PMOS mirrors as
common-centroid rows with dummies, the two C_M as a common-centroid array of 36 unit MIMs, and
the gain-boost devices, resistors, the lag on each fast node and the switches beside them. It
covers 104,280 um2 (301.4 by 346.0 um), is clean in Magic and KLayout DRC and matches in netgen
LVS (signoff/vi_diff.toml in the CI run of a6d73a2). The other blocks are simulated from their
schematics with estimated wire loads.

![layout](citra_vi_diff.png)

## Not met

- The -3 dB bandwidth leaves the 1.6 to 2.6 MHz window at slow_hot (1.57 MHz) and fast_cold
  (2.71 MHz). The kit's RC product spans 1.73 to 1 between those corners against a window of
  1.63 to 1, and the filter has no trim.
- The stopband from 6 to 30 MHz holds 16.0 to 18.9 dB, under the project's own stretch row of
  20 dB, and rejection at typical is 21.8 dB against the specification's stretch goal of 26 dB.
- The gain-boost loop is quiet at the specified blocker, but a 400 uA-peak blocker makes it ring
  during the burst at slow_cold (5.1 mV above 50 MHz on the outputs, 14.6 mV at 450 uA), and it
  rings near 200 MHz while its bias comes up from power-down, with the outputs clamped, up to
  the reset's release at fast_cold (design review, rows 41 and 44).
- The biquad's own loop keeps 47.7 degrees at fast_hot and 47.2 degrees at the hot 1.62 V
  crossings, against the 48 degrees that the design aims at, and the outer loop's gain margin is
  5.96 dB at slow devices with low passives (Corner crossings).

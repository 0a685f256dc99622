# CITRA design notes

Each design failure met on the way, with its cause and the fix. Figures name the bench and corner
that showed them.

## Common mode and headroom

- **PMOS input pairs had no tail headroom at VOCM = 0.7 V.** pfet_01v8 needs 0.92 V of
  source-gate voltage at 27 C and 1.07 V at -40 C at 0.1 mA per mm (L = 0.5 um), nearly the
  same at ss, tt and ff, and tying the well to the source gains only 30 mV. At slow_cold the
  main amplifier's tail sat at 4 mV drain-source and the pair carried 37 uA of its 410 uA.
  VOCM is now a divider at 0.25 vdd (0.405 V at 1.62 V). Every saturated device of the
  amplifiers keeps at least 50 mV above Vdsat at slow_cold (doc/op/).
- **A latched operating point with inputs and outputs at vdd.** With the PMOS pair cut off the
  first stage has no current to steer, and the filter's DC solution settled there (stb read
  180 degrees for every loop). A 20 uA PMOS bleed into each first-stage output removes that
  solution. The same bleed lets cm_rst recover from the vdd rail at slow_cold, where 5 uA left
  a 376 mV error.
- **A split first-stage load latched high.** A fixed part beside a CMFB-trimmed part could
  not be overcome by a starved pair. The whole load is now under CMFB control.
- **A cascode with its gate at vss cut off** once the input common mode fell near vss, and the
  reset then left the outputs at 0 V. The cascodes now follow the pair.

## Bias and wake-up

- **The NMOS reference switch starved the bias at slow_cold.** Its gate at 1.62 V and its
  source on the 0.8 V diode left 0.82 V of drive at -40 C, so the bench source fell into
  triode and every amplifier ran at half its current (main tail 0.39 mA, system bench power
  4.3 mW against 10.8 at typical). The switch is now a PMOS with its gate on the inverted
  enable.
- **10 uA bias lines were too slow for the wake-up.** Each amplifier's line carries about
  16 pF of PMOS gates, so at slow_cold the main line took 2 us to settle, past the release of
  cm_rst, and the copy that woke from vdd was 730 mV from its final common mode at ready. The
  lines now carry 50 uA, and each user's diode is five times wider.
- **The differentiator's input nodes charged for 8 us.** X rose on the 15 uA quiescent current
  of the PMOS mirror against C_M, so at slow_cold the boost loop came up only after ready.
  During cm_rst 100 uA more now flows into each X, and the filter settles by 2.5 us (system,
  slow_cold).

## Filter network

- **The ideal network needs a feedback amplifier of about 200 MHz.** Above the T network's zero
  its midpoint capacitor shunts the feedback onto C2, so the biquad's noise gain at 6 MHz is
  about 22, and the first cut's feedback amplifier reached 57 MHz of GBW at typical before the
  loop through the differentiator and the main amplifier lost its margin. With the ideal values
  that filter gave 1.50 to 1.57 MHz and 14 to 16 dB of rejection at typical (ac, typical).
- **A network tuned around slow amplifiers held 6 MHz at typical only.** The first cut's network
  was searched on the ac bench at all five corners around a 30 MHz main and a 57 MHz feedback
  amplifier. It placed a notch that moved from about 4 MHz at slow_hot to 7 MHz at fast_cold,
  and above the notch the response climbed back to 9.3 dB of attenuation at 16.8 MHz at
  fast_hot (CI run of be51312). Rejection was 17.9 dB at slow_hot. Both amplifiers were then
  made faster (class AB, below) and the network was searched again with the loops in the score.
- **The search now weighs the loops.** design/tune_network.py runs the ac bench and a loop deck
  (the main, biquad and outer loops of the stb bench) at all five corners for each trial, and
  takes the worst corner of rejection, stopband, phase margin and gain margin, with f3 centred
  geometrically between slow_hot and fast_cold. Rejection and the biquad's own loop trade
  directly: the own loop crosses near 2.2 MHz, where the feedback amplifier adds almost no phase,
  so its margin is set by the Q of the network's complex poles, and every degree above 45 costs
  notch depth. The network now has CF = 182 pF, Rx = 701 ohm, Cx = 95.1 pF with Rcx =
  150 ohm, 342 ohm in each arm of the T network with C1 = 378 pF between the midpoints, and
  C2 = 10.8 pF, beside C_M = 30 pF and N = 2. With the differentiator extracted it gives 21.1 dB
  of rejection at slow_hot and 21.9 dB at typical, and the biquad's own loop keeps 48.1 degrees
  or more (ac and stb, five corners, CI run of 57e3627). The stopband from 6 to 30 MHz stays at
  14.2 to 19.0 dB, short of the 20 dB stretch row, because the amplifiers run out above 20 MHz.
  Rcx went to 168 ohm when the loops were recentred for the lag on q, and back to 150 ohm with
  the PTAT line (Wire loads and the loops recentred).
- **The filter rang near 59 MHz with the differentiator on the biquad's outputs.** The boost
  loop leans on the impedance that drives C_M, and the class AB outputs are low there. A
  res_high_po of about 100 ohm in each line (citra_isolation) removed the ringing (stb kick,
  typical). 50 ohm was too little, and 200 ohm cost the boost loop its margin at slow_cold.
  The resistors cost 0.2 to 0.3 dB of rejection.
- **Outer loop gain margin near 35 MHz.** The loop through the biquad, the differentiator and the
  main amplifier crossed -180 degrees near 33 MHz with too little margin, because Cx and C2 form a
  capacitive divider that keeps the biquad's gain up above its band. A resistor in series with Cx
  (Rcx) ends that divider, first 54 ohm above about 30 MHz. The feedback amplifier's Miller
  capacitor sets the same trade: with the network as it stood, 7.5 pF gave 22.2 dB of rejection at
  the worst corner and 4.4 dB of gain margin at fast_hot, 10 pF gave 20.6 dB and 6.3 dB (ac and
  the loop deck, five corners, schematic). Larger isolation resistors divide the outer loop's
  drive into C_M near 33 MHz (200 ohm gave 6.6 dB with 7.5 pF), but the boost loop then fell to 16
  degrees at slow_cold (stb, extracted), and an 8 pF bypass across them did not bring it back
  (19.5 degrees), because the boost loop also crosses over in that band. With Rcx at 175 ohm the
  filter held 20.8 dB at slow_hot and 5.6 dB at fast_hot (CI run of 01711e3), and every dB of gain
  margin bought with Rcx or the Miller capacitor cost about a dB of rejection.
- **The main amplifier's speed sets that trade.** A faster main amplifier lowers the outer loop's
  phase near 33 MHz without touching the network at 6 MHz. On the loop deck at five corners
  (schematic), 4.7 pF of Miller capacitance in place of 5.9 pF gave 0.4 dB more gain margin at
  fast_hot and the same rejection, and an output stage of 600 um in place of 450 um added another
  0.3 dB. At 4.0 pF the main loop fell to 45 degrees at fast_cold. The cell now has the 600 um
  output stage and 4.35 pF, and Rcx went back to 150 ohm. With the differentiator extracted the
  filter gives 21.1 dB of rejection at slow_hot and 6.1 dB of gain margin at fast_hot (ac and
  stb, CI run of 57e3627). The main loop pays for it at the corner crossings, with 44.2 degrees
  at slow_devices_low_rc (Corner crossings), and 4.7 pF, which holds it, leaves 5.96 dB at
  fast_hot.
- **Bandwidth window, three attempts.** The RC product of the kit, taken as RF (res_high_po,
  2.85 by 3.13 um) times a 100 um square cap_mim_m3_1 in design/rc_spread.sp, is 10.02 ns at
  typical, 12.99 ns at slow_hot, 12.39 ns at slow_cold, 7.50 ns at fast_cold and 7.86 ns at
  fast_hot. The resistor moves by about 12% each way between its corners (420.8 to 579.9 ohm)
  and rises with temperature by about 0.04% a kelvin (420.8 ohm at -40 C against 441.2 ohm at
  85 C, fast), and the MIM moves by 11.7% each way (17.82 to 22.41 pF). The product therefore
  spans 1.73:1 between slow_hot and fast_cold against a window of 1.63:1, and the filter has
  no trim, so even a response centred geometrically misses by 3.3% at both ends. Attempt 1
  centred the ideal network at 2.05 MHz, and the real amplifiers pulled typical down to
  1.50 MHz, so slow_hot fell to 1.2 MHz (ac). Attempt 2 centred f3 geometrically on the
  transistor benches: 1.54 MHz at slow_hot, 2.00 at typical and 2.70 at fast_cold (CI run of
  be51312). Attempt 3, with the faster amplifiers and the extracted differentiator, gives
  1.55 MHz at slow_hot, 2.00 MHz at typical and 2.67 MHz at fast_cold (ac, at daa0447),
  missing by 3.4% and 2.8%. The faster main amplifier and Rcx of 150 ohm then moved
  f3 up by about 1%, to 1.57, 2.02 and 2.71 MHz (ac, CI run of 57e3627). The row stays open.
- **The biquad's own loop near 300 MHz (first cut).** With C_M at 24.6 pF as its only load,
  the first cut's feedback amplifier peaked near 300 MHz, and the biquad's own loop came within
  1.4 dB of oscillating at slow_cold. 20 pF MIMs from each output to vss brought it to
  51 degrees. The class AB amplifier has no such capacitors.

## Wire loads and the loops recentred

The amplifiers and the bias are not drawn yet, so their schematics carry an estimated load on
every internal net, and the differentiator's schematic gets the same estimate when it is
simulated in place of its extraction (make burst-schematic). The estimate is read from the drawn
differentiator: `python3 -m design.wire_loads factor` sums the extracted capacitance on each
internal net and the width of the devices attached to it, and fits a line through the 17 nets
that carry devices, X left out because it holds C_M's plate. The line is 108 fF plus 0.054 fF
per um of attached width (109 fF and 0.055 fF/um on the redrawn cell with the lag). Routing
sets most of a net's load, so a narrow gate net such as gh carries 112 fF and the boost net a,
with 276 um of devices, 78 fF. The ratio of the sums is 0.96 fF/um, but most of that is the fixed part, and
scaled by width it would put 2.9 pF on the main amplifier's 3 mm cascode nodes where the line
gives 270 fF. The loads are written into each cell by `python3 -m design.wire_loads loads`.

The line is a rough estimate for the amplifiers. Its slope is 0.055 fF/um with a standard error
of about 0.15 fF/um over nets of 6 to 313 um, and it is applied to nets of 3 to 10 mm. It counts
coupling capacitors on both their nets as if they went to ground, and most of the fixed part is
the fringe of the MIMs beside those nets. A kit-generated pfet_01v8 of 180 fingers, extracted
alone in Magic, carries about 0.15 fF per um on each of its drain and source from stripe to
stripe, and its well 109 fF to the substrate, which on the input pairs sits on the tail. With
108 fF plus 0.15 fF/um the main loop kept 45.5 degrees at fast_cold and 44.2 degrees at
slow_devices_low_rc with 4.7 pF (stb, on a copy of 15fcb9c), and keeps 45.8 and 45.4 degrees
with 4.9 pF (on a copy of 94764d0). The amplifiers' drawings will decide, and their Miller
capacitors will then be recentred.

- **The wire loads took the loops under their targets.** With the loads in the three undrawn
  cells and the lag below in the differentiator, the main loop fell to 45.0 degrees at
  fast_cold, the main common-mode loop to 46.1 degrees at slow_cold, and the outer loop's gain
  margin to 5.39 dB at fast_hot (stb, five corners, differentiator extracted with the lag lines
  added, on a scratch copy of 85438ea). The main amplifier's Miller capacitors went from 4.35 to
  4.7 pF, which gave 48.5 degrees in both main loops and cost 0.1 dB of outer gain margin.
- **The outer loop's gain margin came back through the feedback amplifier's zero.** Raising
  the feedback amplifier's Rz from 102 to 215 ohm lends the outer loop phase near 33 MHz and
  bought 0.6 dB of its gain margin at fast_hot with no loss of rejection, where a larger Miller
  capacitor, a larger Rcx and larger isolation resistors each cost about a dB of rejection, or
  the burst's quiet, for each dB. Rz peaks with the x1 capacitance near 300 MHz, and 228 ohm
  left the biquad's own loop 6.4 dB of gain margin at slow_cold (stb, scratch copies of
  85438ea). With 215 ohm, Cc of 8.4 pF and Rcx of 168 ohm, the five corners kept 48.2 degrees
  and 6.04 dB at worst, but rejection at slow_hot fell to 20.4 dB (ac and stb at 72b3bb8,
  differentiator extracted), and at the cold crossings at 1.98 V the biquad's own loop kept
  only 5.0 and 5.3 dB (make crossings at 15fcb9c).
- **The differentiator costs the outer loop 5 dB.** With an ideal differentiator (30 pF into a
  grounded X, copied twice) in the stb deck in place of the extracted cell, the outer loop's gain
  margin at fast_hot is 11.2 dB against 6.04 dB (scratch copy of 72b3bb8). X's impedance near
  33 MHz lags the returned current. At a fixed current the boost loop is fastest when cold, where
  it rings at the blocker's peaks, and slowest when hot, where the outer loop needs it.
- **A PTAT line for the boost loop.** The differentiator's line now comes from a beta multiplier
  in the bias cell (weak-inversion pair at 1:8 with 7 kohm). An ideal PTAT source of 50 uA at
  27 C in its place first gave the outer loop 0.5 dB more at fast_hot and left the burst at
  slow_cold quiet (0.89 mV). The multiplier at 50 uA gave 1.0 dB, and that margin went back into
  the feedback amplifier (7.5 pF, Rz 165 ohm): rejection at slow_hot rose from 20.4 to 20.9 dB,
  the biquad's own loop at the cold crossings from 5.0 to 7.6 dB, and the five corners kept
  48.5 degrees and 6.18 dB at worst (CI run of c84f734). A kick from nref that stayed on started
  the line only 2 us after the ramp at slow_cold, after the reset, and the boost branches 5 us
  after it (startup, scratch copy), so the start-up device now turns off once nptat carries
  current. The line costs nothing in power-down, where en_b holds nptat and st low and pp high.
- **The line at 70 uA.** More current in the boost loop lowers X's impedance near 33 MHz, and a
  60 uA line gave the outer loop another 0.5 dB at fast_hot and at the hot crossings (stb at the
  five corners and the four crossings, scratch copy of ea07790). At 70 uA (49 uA at slow_cold,
  97 uA at fast_hot) that margin pays for Rcx back at 150 ohm, which brings rejection at slow_hot
  to 21 dB, and 4.9 pF in the main amplifier, which keeps its loop at 48 degrees at
  slow_devices_low_rc. At 80 uA the boost loop fell to 46.5 degrees at fast_cold. The line costs
  about 0.6 mW at typical and 0.5 pA/rtHz of noise at slow_hot, and the burst stays quiet.
  Rcx trades rejection against the biquad's own-loop margin near 2 MHz, which is set by the
  network's Q: at 150 ohm that loop keeps 47.7 degrees at fast_hot, and at 160 ohm (with an
  80 uA line) 48.0 degrees with 20.95 dB of rejection at slow_hot.

## Amplifiers

- **The replica reset let the output common mode float.** cm_rst tied the first-stage outputs
  to a replica of the output stage, so the output stage sank exactly what its PMOS sources gave
  and the CMFB had no say. In the filter, with the next stage's bias node held at vdd through
  power-down, the outputs sat near vdd through the whole reset and the common mode was 364 mV
  from final at ready (system, typical, second copy). The Miller capacitors also pulled the
  first-stage outputs to -0.57 V while the bias lines were still coming up. cm_rst now adds
  150 uA into each first-stage output with the CMFB left closed, and the error at ready is
  0.26 mV in the same run. The feedback amplifier keeps the replica reset: its outputs reach
  the main amplifier's through the T network and Rx, and the same extra-current reset in it
  left 137 mV of error at fast_hot in its block bench (amp_feedback), against 1.6 mV with the
  replica.
- **Inverted amplifier.** Swapped drains of the input pair made the amplifier invert, and the
  TIA loop latched. Found from an open-loop copy with about -70 dB of gain.
- **CMFB sense pole.** 10 kohm of sense resistance into the error pair's gates put a pole near
  the common-mode crossover (55 degrees and false crossings). A 1 pF MIM across each sense
  resistor raised the margin to 78 degrees.
- **Error pair in triode at slow_hot.** A degenerated CMFB diode pushed the load-gate node to
  within 40 mV of the error tail (common-mode margin -45 degrees). Load W doubled to 160 um and
  degeneration cut from 560 to 450 ohm.
- **Flicker of the first-stage loads** gave 94% of the first main amplifier's 3.5 nV/rtHz.
  Degenerated 160/2 um loads brought it to 2.2 nV/rtHz (amp_main, typical).
- **Feedback amplifier Cc and Rz (first cut).** With Cc of 7 pF the first cut's biquad loop
  went unstable in the filter, and Cc of 10 to 12 pF with Rz of 0.5 to 1 kohm oscillated at 313
  to 350 MHz, Rz resonating with the first-stage output capacitance. Only the kick showed it,
  the AC margins did not. That cell settled on 18 pF with Rz near 370 ohm. The class AB cell
  keeps Rz near 100 ohm, because larger values peak with the first-stage output capacitance
  near 300 MHz and cost the biquad's loop its gain margin there.
- **Class A output stages were too slow for the active path.** The first cut's amplifiers reached
  about 30 MHz (main) and 57 MHz (feedback) in their loads. Both now drive the output PMOS too:
  its gate follows the first-stage output through a MIM capacitor and takes its DC from a bias
  diode of its own length through a large poly resistor, shorted during cm_rst. The main amplifier
  reached about 150 MHz with 36 mS of output transconductance at 3.7 mA, with a 2.7 mm input pair
  at L = 0.35 um and 5.9 pF of Miller capacitance (amp_main, typical, schematic, at daa0447), and
  with a 600 um output stage and 4.35 pF (Filter network) it now reaches about 210 MHz with
  47 mS at 4.5 mA (amp_main, typical, schematic, at 57e3627); the
  feedback amplifier reaches about 106 MHz at 2.7 mA with no output damping capacitors
  (amp_feedback, typical, schematic, at daa0447).
- **The feedback amplifier's CM pole fell into its CM loop.** With the CMFB diodes equal to the
  loads, the gcm node's pole sat near the common-mode crossover of the faster amplifier. The
  diodes are now a quarter of the loads, and the error pair doubled to 800 um for its tail
  headroom at slow_cold.
- **The class AB gates need the reset.** Their DC comes through 25 kohm (feedback) and 200 kohm
  (main) against the coupling capacitors, so without cm_rst the filter's supply current still
  crept from 6.54 to 6.62 mA between 10 and 12 us after a supply ramp at slow_cold (startup,
  differentiator extracted, in the tree before f3e7ea6). cm_rst shorts those resistors, and the
  sequencer asserts it whenever it raises bias_en, so the start-up bench follows that order.
- **A supply surge after the common-mode reset at hot corners.** When cm_rst fell, the
  filter's supply current jumped from 8.2 to 42.7 mA at slow_hot and from 10.2 to 24.2 mA at
  fast_hot, and decayed over about 10 us (startup and system, CI run of 01711e3). The main
  amplifier's loads cannot take the 150 uA of reset current on top of the pair's current, so
  the CMFB sat at its limit through the reset at every corner, with x1 at 1.49 V and the
  outputs at 5 mV at slow_hot (0.74 V and 0.19 V at typical; startup with x1 and the gates
  probed, five corners, schematic, on a copy of 5db7cdb). At the release x1 fell to 0.71 V, Cab carried the
  step onto the PMOS gates, and both output devices conducted up to 18 mA a side until Rab
  recharged the gates (1.4 us). Half the reset current still left the CMFB at its limit, and
  shorting the load degeneration during the reset sent it to the other limit, with the outputs
  at 0.75 to 1.16 V (the same probed bench on trial copies). The gate short now has its own control,
  which follows cm_rst up at once and falls about 0.4 us after it through a 200 kohm and 3 pF
  delay and two inverters, and its transmission gate is 6 um wide. x1 settles while the gates
  are still held at the diode voltage, and the supply current 2 us after the ramp is within
  0.06 to 0.59% of its settled value at the five corners (startup, CI run of 57e3627).
- **Wide devices.** The continuous models fail beyond W = 1000 um per instance, so large
  devices use m.

## V-I differentiator

- **Boost-device flicker.** Ma at 40/0.5 um gave 10.2 pA/rtHz at the output, because its input
  noise reaches the output through N omega C_M. 80/1 um brought the cell to 8.5 pA/rtHz
  (differentiator, typical).
- **PMOS sensing at X does not fit.** With X near 0.7 V and pfet_01v8 needing about 1 V,
  neither a PMOS input pair nor a class-AB stack fits in 1.62 V. X is sensed by an NMOS
  common-source stage, and X sits one Vgs above vss.

- **X at 300 to 540 ohm with a single boost path.** One boost amplifier driving the NMOS mirror
  gates could not hold X low at 6 MHz, where 1/(omega C_M) is about 1.1 kohm, so the output
  current was tens of percent off at the blocker and the boost loop had 46 degrees at fast_cold.
  The boost now has a fast node a (diode plus Ra) that feeds a slow high-gain drive of the long
  NMOS mirror and a fast drive q, which reaches the PMOS mirror's gates through a capacitor.
  X stays below 75 ohm to 6 MHz (differentiator, five corners).
- **X jumped when the long NMOS mirror took over a blocker's negative half.** The L = 4 um
  mirror is too slow to take the current from the PMOS mirror at 6 MHz. A short helper mirror
  that idles just below threshold, driven from q through its own capacitor, sinks the peaks.
- **The extracted parasitics ate the error budget.** With the cell drawn, the transadmittance
  error at 6 MHz grew past 10% at some corners, so the slow path to the NMOS mirror was made
  stronger. The cell's schematic follows the layout (unit MIMs, finger counts, L of 0.35 um for
  the switches) and carries no wire loads of its own.
- **The blocker started a limit cycle in the boost loop.** At a blocker's peaks the PMOS or
  helper mirror input carries about 135 uA against 8 uA at rest, its gm rises five to ten times,
  and above C_M's corner X sees only the isolation resistor, so the fast path's crossover climbs
  into the poles at q, a and the mirror gates near 250 to 400 MHz. Once the loop rings, its own
  swing holds the gm up. In the burst bench at slow_cold the differential output carried 81 mV
  peak to peak above 50 MHz during the burst and 77 mV after it, and the supply current stayed
  9.4% up (burst, differentiator extracted, at af24816). The stb rows saw none of it, since they
  take the loop at its quiescent point.
- **A lag on q bounds the loop.** A series RC from each q to vss makes a pole and a zero on q,
  and above the zero the fast path keeps Rlag / (Rq + Rlag) of its gain. The attenuation at 250
  MHz decides the ringing, and the pole's frequency decides what the outer loop pays near 33 MHz.
  On the burst and stb benches at slow_cold, fast_cold and fast_hot (differentiator redrawn and
  extracted for each, scratch copies of 9f48ca4 with the feedback amplifier's Cc at 8.0 pF and
  Rz at 215 ohm and Rcx at 168 ohm, except the first row, which is 85438ea with the main
  amplifier's 4.7 pF):

  | Rlag, Clag | pole, zero (MHz) | burst content at slow_cold (mV) | outer gain margin at fast_hot (dB) |
  |---|---|---|---|
  | 9.5 kohm, 0.12 pF | 70, 140 | 29 | 5.28 |
  | 2.8 kohm, 0.18 pF | 74, 325 | 7.9 | 6.04 |
  | 1.7 kohm, 0.18 pF | 82, 550 | 4.4 | 6.03 |
  | 2.0 kohm, 0.24 pF | 58, 330 | 0.69 | 5.76 |

  The cell has 2.0 kohm and 0.24 pF. The outer loop's margin that it takes came back first
  through the feedback amplifier's Miller capacitor (8.4 pF, 6.04 dB at 72b3bb8), and then
  through a PTAT line for the boost loop (Wire loads and the loops recentred). Reducing only the
  boost loop's gain would not do: the small-signal boost margin was already 48 to 78 degrees, and
  the ringing needs the gain cut above 200 MHz where the peaks put it.
- **Larger mirror ratio, tried.** N = 4 with C_M halved and the isolation resistors doubled
  halves the input devices' peak current, and should leave the small-signal loops as they were.
  On the extracted netlist with half the input fingers and half the C_M units removed, it took
  the outer loop's gain margin at fast_hot from 5.28 to 3.63 dB and the boost loop there from 61
  to 38 degrees (stb, scratch copy), so it was not drawn.
- **Capacitors at the cell's inputs, tried again.** 5 or 10 pF from each cell input to vss,
  which lowers the impedance that drives C_M above 100 MHz, took the boost loop to 37 and 28
  degrees at slow_cold and made the burst worse (74 mV at slow_cold), with the lag in.
- **Larger isolation resistors, tried again.** 150 ohm with the lag bought 0.65 dB of outer gain
  margin, but the burst at slow_cold carried 17.6 mV during the blocker, because the fast path's
  gain above C_M's corner grows with the isolation resistor.
- **The schematic's oscillation after the reset.** With the cell's schematic and no wire loads
  the boost loop oscillated near 294 MHz after cm_rst fell at slow_cold and fast_cold. With the
  lag and the estimated wire loads, the schematic is quiet after the release at the five corners
  (make burst-schematic, Burst on the schematics).
- **The ring while the bias comes up stays (open).** From power-down, q rings near 200 MHz while
  the line and the boost branches come up, before cm_rst is released: 0.40 V peak to peak above
  50 MHz at fast_cold in the last 0.15 us before the release (burst bench started from power-down,
  scratch copy of b150cca). A reset switch from gh to hb, like gp's, left it at 0.40 V against
  0.42 V on the schematics with wire loads, so it was not added. The outputs are clamped, and q
  is quiet 0.05 us after the release.

## Model

- **The amplifiers' clipping from a DC sweep was too slow.** Under the HSPICE compatibility every
  point of the sweep needed gmin stepping, and the main amplifier's deck was still sweeping after
  10 minutes. A 20 us ramp through a resistive loop in a deck of its own reads both limits in
  about 2 s.
- **The upper swing limit read the common-mode loop's overshoot.** Where outn reaches its rail,
  the common-mode loop makes outp overshoot, and the steepest absolute slope was that spike (0.91
  to 0.93 V for both ends). The slope is now taken on a uniform grid with the sign of the whole
  sweep. In a differential sweep the upper limit is set by the common-mode loop, not by the
  output devices: outp can rise only to about 2 VOCM less outn's lowest level, 0.83 to 1.05 V
  over the corners.
- **The model's swap took a blank line with it.** The expression that swaps the model into the
  ac deck also swallowed the blank line after the instance; a test caught it, and it now stops at
  the end of the line.
- **make spectra needed an absolute run folder.** ngspice could not find the corner's header from
  a relative one.
- **Faults that the model follows.** The main amplifier's Rz with width and length swapped moved
  the agreement by at most 0.22 dB, and the feedback amplifier's Cc at a tenth of its width by at
  most 1.03 dB (fast_hot), so neither can be the model's planted fault. The feedback amplifier's
  Rz with width and length swapped failed at four corners and read 0.62 dB at fast_cold. Rz
  drawn with the dimensions of the Rg line above it (about 25 kohm) fails at all five (2.2 to
  5.3 dB) and is the planted fault.
- **Where the model is not to be trusted.** At typical the model's response follows the
  transistors' within 0.1 dB up to 10 MHz and in bandwidth (2.03 against 2.02 MHz), but differs
  by 1.4 dB near the notch at 4 MHz and by 1 to 3 dB above 20 MHz, so its stopband figure (13.5
  against 16.9 dB) is not used. Power-down, the reset, noise and the class AB outputs at large
  signal are not modelled.

## Sequencer

- **Free-running synchroniser over budget.** A dfrtp_1 held in reset with its clock running
  draws 0.73 uA at fast_hot, because its clock inverters still switch. The synchroniser is
  clocked through an or2b that holds its clock high in reset, and the sequencer draws 0.276 uA
  in power-down at fast_hot (seq_cells).
- **Power-management cells from ABC.** ABC picked lpflow isolation cells. Synthesis excludes
  them, as the kit's stock flow does.

- **The synchroniser's clock gate bounds pd and rst_n.** OpenSTA infers a clock gating check on
  the or2b that holds the synchroniser's clock high, so run_n must settle before the falling
  edge of clk and the worst setup slack is about half a period (14.87 ns at the slow Liberty
  corner, seqflow). The check is kept, because it bounds an input that is otherwise
  asynchronous.
- **Hold between the synchroniser flops.** With CORNERS = slow fast and a hold margin of 0.1 ns
  the flow leaves 0.149 ns of hold between the two synchroniser flops at the fast corner; they
  are clocked through the or2b by different leaf buffers. The slack comes from the flow's own
  nominal extraction, not from a min-RC one.
- **An empty report section read as a complaint.** When check_setup has nothing to say its
  section is empty, and the first flow reader took the next section's title for a finding and
  failed a clean run. A section now ends at the next line that starts with ==, and a test
  covers the empty case.

## Benches and measurement

- **Large-signal stability needs its own bench.** The blocker bench's 2 ns step aliased the boost
  loop's 230 to 300 MHz limit cycle into its record, and its row reads only the tone, so it
  passed on a filter that oscillated. The burst bench runs at a 0.05 ns step, starts from a DC
  point with cm_rst and the clamp asserted so that the release is in its record, and judges the
  content above 50 MHz. Its measurement filters the whole record, mirrored through its end
  points, with a raised-cosine high-pass from 30 to 50 MHz before it cuts the windows, because a
  brick-wall high-pass of a window that holds a fraction of the 500 kHz tone's period leaks
  several mV just above the cut. A quiet filter reads a few uV, which signoff takes for a
  missing unit prefix on an mV figure, so the bench lists its content figures as printed.
- **The differentiator's configuration spent 14 minutes on transients it does not judge.** In
  the CI run of e99ef2a signoff/vi_diff.toml took 866 s, most of it in the block bench's noise,
  compression sweep and power-down transients on the extracted netlist with its loop copy, while
  its one row reads the small-signal transadmittance. The configuration now sets ac_only through
  its [spice] init, and the bench skips those sections there (3.6 minutes at typical with CI
  running beside it, the same 5.44% at typical); the filter's configuration still runs them
  for make crossings and make op-listings.
- **Icarus and the sequencer's bench.** Icarus refuses a module's parameter in a constant
  expression of the bench (`localparam int X = dut.BIAS_CYCLES` is a hierarchical reference),
  so the bench reads the phase lengths into variables at time zero and still follows the
  sequencer's own parameters. It has no unpacked array parameters, and it pads a string chosen by
  a ternary to the longer one, so names come from a function or an if. The RTL has no timescale
  and takes the bench's 1 ns / 1 ps with a warning, which is turned off; the sequencer has no
  delays of its own.
- **A run of the faults check alone simulates the whole specification first.** `signoff run
  --only faults` starts the clean run of every bench at every corner before any fault, so the
  logic fault was first seen caught with `signoff sim` on a patched copy (120 failed checks).
- **A second d_cosim instance of the same Verilator library crashes ngspice** (exit -11 after
  a duplicate cm_irreversible). The system bench drives both copies of the macro from one
  instance through each copy's own buffers.
- **Device names do not survive extraction.** The start-up bench read the boost device and the
  NMOS mirror input by name, and the flat extracted netlist names its devices X0 to X551, so
  every run failed (CI run of acab9a2). The boost branches are now read through Ra and Rq
  by Ohm's law, which holds in both netlists.
- **The blocker bench ran out of time at slow_cold.** Two copies of the filter, each with 498
  extracted transistors in the differentiator, over 8 us at reltol 1e-4 did not finish in 30
  minutes (CI run of acab9a2). The tone alone now comes from the same copy's ac response at 500
  kHz, and the record is one tone period after 1.5 us of settling. The two-period window read the
  same shift within 0.005 dB at slow_cold (0.142 against 0.145 dB, blocker, differentiator
  extracted).
- **Block benches slowed by the extracted differentiator.** The amplifier benches hang two or
  three differentiators on the amplifier under test, and each extracted copy carries 498
  transistors finger by finger, so amp_main and amp_feedback ran past 20 minutes at typical
  beside other work. `make crossings` runs the block benches on the schematics and the ac and
  stb benches with the differentiator extracted.
- **The amplifier benches' last transients hang at some corners.** The power-down leakage and
  common-mode reset transients of amp_main and amp_feedback fell back to a transient operating
  point after gmin and source stepping failed, and had not ended after 28 minutes at typical and
  at the two cold crossings at 1.98 V (schematic). Their loop and gain figures print before
  that. Not mended yet.
- **The feedback amplifier's bench no longer stands for its loop.** It opens the outer loop by
  returning the differentiator's outputs to vocm, and with Rcx at 175 ohm the biquad's own loop
  then reads 4.5 to 15 degrees (crossings, schematic), against 48.7 degrees or more with the
  outer loop closed in the filter (stb). The break needs the outer loop's return. Not mended
  yet.
- **A crossed differentiator is caught at three corners only.** With its outputs crossed, the
  filter still gives 21.2 dB at fast_hot and 25.4 dB at fast_cold, against 19.4 to 20.0 dB at
  the other three (faults, CI run of e0e76f3), because the crossed current moves the notch
  rather than removing it. A second planted fault, the differentiator's enable and reset pins
  swapped, removes the active path and gives 8.8 to 13.1 dB at every corner.
- **ngspice's `ac lin 2` gives one point.** The blocker bench's first ac reference wrote a
  single row, which its measurement rightly refused. It now sweeps by decade from the tone.
- **The kit's models under ngbehavior=hsa are slow to reach an operating point.** Each ac
  sweep of the stb bench starts with gmin stepping of several seconds, so the stb bench keeps
  its kick short (2 us).
- **Encirclements with P = 0 misjudge the main loop.** At fast_hot the main loop's Nyquist plot
  circles -1 twice counter-clockwise while the closed filter settles after a kick: with the main
  amplifier broken, the passive path from the differentiator through CF and Rx back to the
  biquad leaves two right-half-plane poles. Closed-loop stability is now decided by the kick.

### Run times

Each bench's time in minutes at each corner in the CI run of a6d73a2 (`.ci/run` on a clean clone,
8 cores), written by `python3 -m design.bench_times build/signoff/citra` from the run folders.
A deck's run is one ngspice thread, so its time is its CPU time; the model and seqflow commands
run their own simulations inside it. The whole filter configuration took 304 s of wall time for
its rows and 64 s for its four planted faults, and the differentiator's configuration about
1 minute, so `make check` ran in 7.2 minutes.

| Bench | typical | slow_hot | slow_cold | fast_cold | fast_hot | samples | total |
|---|---|---|---|---|---|---|---|
| ac | 0.04 | 0.07 | 0.06 | 0.05 | 0.07 |  | 0.29 |
| blocker | 0.18 | 0.16 | 0.22 | 0.17 | 0.18 |  | 0.90 |
| burst | 2.07 | 2.21 | 2.23 | 2.16 | 2.23 |  | 10.90 |
| idle | 0.97 | 0.95 | 0.90 | 0.92 | 0.75 |  | 4.49 |
| model | 0.17 | 0.14 | 0.24 | 0.17 | 0.18 |  | 0.91 |
| noise | 0.07 | 0.08 |  |  |  |  | 0.14 |
| offset |  |  |  |  |  | 30 x 0.04 | 1.33 |
| seqflow | 0.68 |  |  |  |  |  | 0.68 |
| seqsim | 0.01 |  |  |  |  |  | 0.01 |
| startup | 0.14 | 0.12 | 0.19 | 0.42 | 0.15 |  | 1.02 |
| stb | 0.45 | 0.46 | 0.56 | 0.51 | 0.51 |  | 2.49 |
| system | 2.07 | 1.52 | 2.06 | 3.45 | 2.04 |  | 11.15 |

The burst and system benches are the long ones, about 2.2 and 1.5 to 3.5 minutes a corner, and
they set the wall time when the corners run side by side. A further bench at a 0.05 ns step
over about 2.6 us adds about 2 minutes a corner.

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
  about 22, and the feedback amplifier reached 57 MHz of GBW at typical before the loop through
  the differentiator and the main amplifier lost its margin. With the ideal values the filter
  gave 1.50 to 1.57 MHz and 14 to 16 dB of rejection at typical (ac, typical). Faster
  amplifiers were tried in behavioural form: 150 MHz in the feedback amplifier alone took the
  outer loop to 21 degrees, because the main amplifier (30 MHz) then sets the crossing.
- **The network was tuned against the transistor benches instead.** CF, Cx, C2, C1, C_M and
  the T network's resistors were searched (Nelder-Mead on the ac bench at all five corners) for
  the largest rejection at 6 MHz at the worst corner, with f3 centred geometrically between
  slow_hot and fast_cold, the response above 8 MHz at least 10 dB below the passband at every
  corner, and no passband peaking over 0.5 dB. A first search at typical alone found 35 dB
  there, but with a notch placed on 6 MHz and a 5 dB peak at 12 MHz at slow_cold, so it was
  dropped. The result moves feedback current from the active path into CF: CF = 170 pF,
  C_M = 24.6 pF (C_IN = 49 pF), Cx = 140 pF, C2 = 10.8 pF, C1 = 159 pF between the midpoints
  and 272 ohm in each arm of the T network. It gives 2.00 MHz and 23.5 dB at typical, and
  17.9 dB at slow_hot (signoff run, schematic). The smaller C_M also cut the differentiator's
  noise share from 6.0 to 5.1 pA/rtHz (noise, typical).
- **Bandwidth window, attempts.** The kit's RC product spans 1.78:1 between slow_hot and
  fast_cold, the window 1.63:1, and the filter has no trim. Attempt 1 centred the ideal
  network at 2.05 MHz, and the real amplifiers pulled typical down to 1.50 MHz, so slow_hot fell
  to 1.2 MHz (ac). Attempt 2 centred f3 geometrically between slow_hot and fast_cold on the
  transistor benches: 1.54 MHz at slow_hot, 2.00 at typical and 2.70 at fast_cold (signoff run,
  schematic), missing by 3.6% and 3.8%.
- **The biquad's own loop near 300 MHz.** With C_M at 24.6 pF as its only load, the feedback
  amplifier's output stage and its Miller loop peaked near 300 MHz, and the biquad's own loop
  came within 1.4 dB of oscillating at slow_cold (13 degrees). A larger Cc did nothing there. A
  20 pF MIM from each output to vss brought it to 51 degrees and 7 dB, for 0.4 dB of rejection
  at typical.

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
- **Feedback amplifier Cc and Rz.** With Cc of 7 pF the biquad's own loop went unstable in the
  filter, and Cc of 10 to 12 pF with Rz of 0.5 to 1 kohm oscillated at 313 to 350 MHz, Rz
  resonating with the first-stage output capacitance. Only the kick showed it, the AC margins
  did not. Rz of 250 ohm removed the ringing but lost the left-half-plane zero and the CM loop
  fell to 31 degrees. The cell now has Cc = 18 pF with Rz near 370 ohm, a 4 kohm resistor
  between the halves of the CM error pair's split tail, and 3.2 pF sense bypass capacitors.
- **Wide devices.** The continuous models fail beyond W = 1000 um per instance, so large
  devices use m.

## V-I differentiator

- **Boost-device flicker.** Ma at 40/0.5 um gave 10.2 pA/rtHz at the output, because its input
  noise reaches the output through N omega C_M. 80/1 um brought the cell to 8.5 pA/rtHz
  (differentiator, typical).
- **PMOS sensing at X does not fit.** With X near 0.7 V and pfet_01v8 needing about 1 V,
  neither a PMOS input pair nor a class-AB stack fits in 1.62 V. X is sensed by an NMOS
  common-source stage, and X sits one Vgs above vss.

## Sequencer

- **Free-running synchroniser over budget.** A dfrtp_1 held in reset with its clock running
  draws 0.73 uA at fast_hot, because its clock inverters still switch. The synchroniser is
  clocked through an or2b that holds its clock high in reset, and the sequencer draws 0.276 uA
  in power-down at fast_hot (seq_cells).
- **Power-management cells from ABC.** ABC picked lpflow isolation cells. Synthesis excludes
  them, as the kit's stock flow does.

## Benches and measurement

- **A second d_cosim instance of the same Verilator library crashes ngspice** (exit -11 after
  a duplicate cm_irreversible). The system bench drives both copies of the macro from one
  instance through each copy's own buffers.
- **Encirclements with P = 0 misjudge the main loop.** At fast_hot the main loop's Nyquist plot
  circles -1 twice counter-clockwise while the closed filter settles after a kick: with the main
  amplifier broken, the passive path from the differentiator through CF and Rx back to the
  biquad leaves two right-half-plane poles. Closed-loop stability is now decided by the kick.

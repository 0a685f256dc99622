Design review of the CITRA plan
===============================

The plan was read against the specification before any circuit was drawn, and read again later
by a second set of cases. Each finding below was worked by hand or by closed-form arithmetic, and
the second set of cases was then simulated where a bench could show it. The table keeps the
failing case, how serious it is, what was done and which row or run of this project covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With C_IN = 30 pF the biquad must hold a gain of 31 to 36 at 6 MHz. An 80 MHz feedback
       amplifier has 13 there, so its loop gain is 0.4, B falls to a third with 59 degrees of
       error, and rejection drops to 18.6 dB at typical and 17.7 dB at fast_cold.
     - serious
     - C_IN = N C_M with N = 2 and C_M near 53 pF, so abs(B(6 MHz)) is near 10. The feedback
       amplifier is sized for GBW into C_M and the mirror input, and its block bench prints the
       biquad loop gain at 6 MHz.
     - rejection (ac) at every corner; feedback_loop_phase_margin (stb, biquad loop);
       loop_gain_6mhz (amp_feedback block bench)
   * - 2
     - The biquad's noise was budgeted through s C_IN, about 0.19 mS at 1 MHz. It reaches the
       input through abs(Y_act) = abs(s C_IN B), near 1 mS, and grows at slow_hot. With 5 kohm
       resistors the total is 9.6 pA/rtHz at typical and 12.4 at slow_hot.
     - serious
     - Rx = 0.7 kohm and a T network of 0.71 kohm, feedback amplifier below 2.5 nV/rtHz. The
       noise bench prints each block's share, the biquad network and its amplifier apart.
     - noise at typical and slow_hot (noise bench)
   * - 3
     - The budget had no flicker line. An nfet_01v8 of 10/0.5 um at 60 uA has about 17 times
       more flicker than thermal noise at 1 MHz, so the NMOS half of a ratio-2 mirror alone
       gives 13.5 pA/rtHz. At N = 4 the mirror's thermal noise alone is 5.8 against a 5.0 line.
     - serious
     - Flicker is in every line. PMOS input pairs in both amplifiers, NMOS mirror devices of
       4 um or longer, N = 2.
     - noise (.noise carries flicker) at typical and slow_hot
   * - 4
     - The 10 uA reference keeps flowing in power-down. With an NMOS diode fed from vdd, or a
       PMOS diode pulled up by the macro, the power-down current is at least 14.5 uA.
     - serious
     - A series switch opens the reference path in power-down and every bias line goes to vdd.
       The bench reference is a PMOS mirror on its own supply, and the figure is the current
       of the macro's vdd pin.
     - powerdown_current (idle) at every corner
   * - 5
     - d_cosim draws no current, so the power-down figure could not see the sequencer, and two
       synchroniser flops on a free 32 MHz clock draw about 1.8 uA at fast_hot.
     - serious
     - pd resets the sequencer asynchronously and stops its clock through the kit's clock-gate
       cell. The idle bench runs the synthesised sequencer as kit cells at transistor level
       with the clock running.
     - powerdown_current (idle); sequencer_reset; wakeup_time
   * - 6
     - The loop through the biquad and the differentiator crosses unity twice, once at
       +120 degrees, so a margin taken as 180 plus the phase reads about 300 degrees. Neither
       the biquad's own loop nor the gain-boost loop was measured.
     - moderate
     - Margins are the smallest distance from 180 degrees over every unity crossing. The
       feedback row is the worse of the biquad's own loop and the loop through the
       differentiator, and the gain-boost loop has its own row.
     - feedback_loop_phase_margin and boost_loop_phase_margin (stb) at every corner
   * - 7
     - The plan let Q of B be chosen from 2 to 4, but the biquad of the reference thesis
       (section 3.3, Figure 18) fixes Q as w0 over the zero placed in its T network.
     - moderate
     - The synthesis places the lower zero of B in the T network, which fixes Q near 2.9, and
       scales the whole network in frequency until f3 is on target.
     - bandwidth and rejection (ac)
   * - 8
     - At fast_cold the stopband zero lands at 6.0 MHz, so the active path carries the whole
       300 uA, and with C_IN = 30 pF the biquad swung 0.30 V, at its linear limit.
     - moderate
     - Closed by the fix of finding 1. The biquad now swings tens of millivolts.
     - blocker_desensitisation (blocker) at every corner
   * - 9
     - The RC product spans 1.31 at slow_hot to 0.74 at fast_cold, 1.78:1, against a
       bandwidth window of 1.63:1.
     - serious, known
     - f3 is centred at the geometric middle of the window. Three attempts are recorded, and
       the row stays printed as unmet with its best figure if they fail.
     - bandwidth (ac) at every corner
   * - 10
     - A reading expected the offset row to run at every corner.
     - none
     - A row with samples and no corners runs its samples at the typical corner. No change.
     - output_offset (offset, 30 samples)
   * - 11
     - The phase-margin measure as planned has no sign. A loop with one unity crossing at
       -235 degrees oscillates, yet reads 55 degrees and passes. A signed margin alone is no
       cure, because the loop through the differentiator rises through unity beyond
       -180 degrees and is stable.
     - serious
     - Each loop's Nyquist plot is checked for encirclements of -1, and an encircled loop
       reports its margin with a negative sign. The measurement is tested on an unstable
       three-pole loop and on a stable resonant loop that rises through unity past
       -180 degrees, with the roots of 1 + T as the independent answer.
     - every phase-margin row (stb); tests/test_measure.py
   * - 12
     - The bench loads hold both outputs near 0.7 V in power-down, so the common mode wakes up
       almost at its final value. A next stage resting at either rail pulls the outputs and,
       through RF, the inputs there, which cuts off the PMOS input pair and can hang the CMFB.
     - serious
     - The system bench runs two copies of the macro, with the loads' bias node held at vss in
       one and at vdd in the other through power-down, ramped to 0.7 V after release. The
       worse wake-up is the figure. cm_rst in the amplifiers forces the output stage to pull
       the outputs away from the rail.
     - wakeup_time and wakeup_common_mode (system)
   * - 13
     - The budgeted resistors contradict B(s). The listed poles need 272 pF of low-frequency
       feedback capacitance, so with CF = 200 pF and C_IN = 120 pF, B(0) = 0.6, yet a T network
       of 1.5 kohm over Rx = 0.7 kohm gives 2.1. Keeping Rx at 0.7 kohm needs a T network of
       0.42 kohm and about 2.2 nF in the T network on each side.
     - serious
     - CF is lowered to 1.25 C_IN, just above the minimum for real zeros of B, which raises
       B(0) to 1.0. With Rx = 0.7 kohm the T network is 0.71 kohm, its capacitor 515 pF a side,
       drawn as one 258 pF capacitor between the two midpoints. The noise of the network is
       printed by the noise bench at slow_hot.
     - noise at typical and slow_hot; bandwidth and rejection (ac)

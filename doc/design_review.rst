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
     - N = 2, and the first synthesis put C_M at 53 pF (C_IN = 106 pF). The feedback amplifier
       reached 57 MHz, not the 200 MHz that the biquad needs (finding 14), so the network was
       tuned on the transistor benches and C_M came down to 24.6 pF, with CF carrying more of
       the stopband. Rejection is 17.9 dB at slow_hot and stays open in signoff/pending.
     - rejection (ac) at every corner; feedback_loop_phase_margin (stb, biquad loop);
       loop_gain_6mhz (amp_feedback block bench)
   * - 2
     - The biquad's noise was budgeted through s C_IN, about 0.19 mS at 1 MHz. It reaches the
       input through abs(Y_act) = abs(s C_IN B), near 1 mS, and grows at slow_hot. With 5 kohm
       resistors the total is 9.6 pA/rtHz at typical and 12.4 at slow_hot.
     - serious
     - Rx = 0.7 kohm, a T network of 0.54 kohm after tuning, feedback amplifier near
       2.2 nV/rtHz. The noise bench prints each block's share, the biquad network and its
       amplifier apart: 7.1 pA/rtHz at typical and 7.4 at slow_hot in the CI run.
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
     - The plan let Q of B be chosen from 2 to 4, but the single-amplifier biquad of "Design of
       a 20 MHz Transimpedance Low-Pass Filter with an Adapted 3rd Order Inverse Chebyshev
       Response" (section 3.3, Figure 18) fixes Q as w0 over the zero placed in its T network.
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
     - The synthesis set CF at 1.25 C_IN, just above the minimum for real zeros of B, which
       raises B(0) to 1.0 and allows a T network of 0.71 kohm with Rx = 0.7 kohm, its capacitor
       drawn as one capacitor between the two midpoints. Tuning on the transistor benches then
       settled at 0.54 kohm and B(0) = 0.78. The noise of the network is printed by the noise
       bench at slow_hot.
     - noise at typical and slow_hot; bandwidth and rejection (ac)

Review of the changes
---------------------

The three changes made during the first transistor cut (VOCM at 0.25 vdd, the new synthesis of
the feedback network, and the way stability is measured) were reviewed in the same way by a
reader who had no part in them. The reader worked the cases by hand, in a half-circuit model of
the network, and in the project's own benches (ac, noise, stb, differentiator, amp_main and
amp_feedback) at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 4 36 9 30 21

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 14
     - Above the T network's zero the 515 pF midpoint capacitor shunts the T network, so the
       biquad's feedback falls on C2 alone. At 6 MHz 1/beta is 22.4 (peak 31 at 5.05 MHz),
       not 1 + abs(B) = 12.5. A loop gain of 1.5 needs 34 V/V at 6 MHz, about 200 MHz into
       230 ohm. With every amplifier budget met, typical gives 1.87 MHz and 24.4 dB.
     - serious
     - The feedback amplifier is budgeted against the real 1/beta. See the design notes for
       what was reached, and signoff/pending for the rows still short.
     - rejection and bandwidth (ac); loop_gain_6mhz (amp_feedback)
   * - 15
     - f3 was centred on the ideal network. With real amplifiers and a 400 ohm differentiator
       input node, typical f3 falls to 1.5 to 1.9 MHz and slow_hot misses by more than the 5%
       the plan accepted.
     - moderate
     - The network is rescaled against the transistor ac bench at typical, with the real
       amplifiers and differentiator.
     - bandwidth (ac) at every corner
   * - 16
     - The feedback amplifier's noise reaches the input through 1/beta times omega C_IN, not
       through abs(Y_act): 2.86 against abs(B) = 1.25 at 1 MHz. The biquad line is 3.73 pA/rtHz
       at typical and 5.77 at slow_hot against 3.0 and 4.5 budgeted, and the total at slow_hot
       is 9.94 against 10.
     - moderate
     - The noise bench prints the amplifier and its network apart, at both corners. No margin
       is claimed beyond what that bench shows.
     - noise at typical and slow_hot
   * - 17
     - With the outputs at 0.25 vdd the differentiator's NMOS output devices leave saturation
       at peak current: the 0.5 dB compression point is 279 uA at slow_cold and 170 to 256 uA
       at slow_hot against 330 uA budgeted.
     - moderate
     - Wider mirror devices raise compression to 430 uA and more, at a cost in output noise.
       The choice is recorded in the design notes.
     - blocker_desensitisation (blocker) at every corner; ipeak_comp_ua (differentiator)
   * - 18
     - The margin has no gain-margin check. At fast_cold the main loop crosses -180 degrees at
       422 MHz with abs(T) = 0.69 (3.3 dB), and the biquad's own loop has a hump near 300 MHz
       that reaches 1.006, while the phase margins read 85 and 46.7 degrees.
     - moderate
     - The stb bench also prints the gain margin of every loop at every crossing of the
       negative real axis. The phase-margin rows are as the specification defines them.
     - gain_margin_*_db (stb)
   * - 19
     - The stb bench uses a build-time copy of the differentiator with one net split, so once
       the cell is drawn its margins and the closed-loop kick would stay schematic.
     - moderate
     - Not fixed yet: the differentiator is not drawn. The drawn cell will need the split made
       in the extracted netlist, and until then these figures are schematic.
     - signoff/pending (differentiator layout)
   * - 20
     - H/(1-H) from the vocm pin is not the common-mode return ratio. A gate break in a copy of
       the main amplifier gave 62.3 degrees at typical against 63.6, and a positive
       common-mode path through RF and the input pair stays closed with the CMFB broken.
     - minor
     - The common-mode loops are now broken at each amplifier's error-pair gate with two
       injections, in build-time copies of the amplifiers.
     - main_common_mode_phase_margin, feedback_common_mode_phase_margin (stb)

Cases the reader worked that held: tail headroom at slow_cold (67, 58 and 62 mV above Vdsat),
VOCM wake-up (0.27 us time constant, settled before ready), the 29.5 uA of the bench load on each
output, the common-mode reset from both rails at all five corners, the closed-loop kick at all
five corners, the outer and boost loops (70 to 82 degrees), the ideal synthesis and the biquad's
swing for the blocker (48 to 101 mV).

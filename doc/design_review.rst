Design review of the CITRA plan
===============================

The plan was read against the specification before any circuit was drawn, and read again later
by a second set of cases. Each of those findings was worked by hand or by closed-form
arithmetic, and the second set was then simulated where a bench could show it. Rows 21 to 28 come
from a reading of the first cut's netlists, benches and CI outputs at all five corners. Rows 29 to
33 come from a third reading, made apart from the design work, of the architecture changes made
for them (the class AB amplifiers, the isolation resistors, Rcx and the split gain boost of the
differentiator). The table keeps the failing case, how serious it is, what was done and which
row or run of this project covers it. Rows 37 to 40 come from a reading of the landed filter
at 713019e, with benches rerun at single corners, and rows 41 to 45 from a fresh reading of the
repair made for them (the lag on q, the wire loads, the burst bench and the recentred loops).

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
   * - 21
     - The stopband collapses above the notch, so the 6 MHz row samples a notch flank. At
       be51312 the notch moved from about 4 MHz (slow_hot) to 7 MHz (fast_cold) and the response
       climbed back above it, to 9.3 dB of attenuation at 16.8 MHz at fast_hot. The main
       amplifier reached about 30 MHz and the feedback amplifier 57 MHz, against about 140 and
       100 MHz that the active path asks for in its real loads.
     - serious
     - Both amplifiers now have class AB output stages: the main amplifier reaches about 150 MHz in
       its load at 3.7 mA, the feedback amplifier about 106 MHz at 2.7 mA without the 20 pF damping
       capacitors (amp_main and amp_feedback, typical, schematic). The network was retuned on the
       transistor benches at all five corners. The stopband row is a stretch row of the project.
     - rejection (ac) at every corner; stopband (ac, stretch)
   * - 22
     - Rejection moves with mismatch: 22.0 to 25.5 dB over 30 fixed-seed samples at typical
       (sigma 0.9 dB), so a corner near 20.5 dB fails on a bad sample.
     - serious
     - `make mismatch` runs 30 samples of the ac bench at typical and at slow_hot, with the
       differentiator extracted, and the note Mismatch of the 6 MHz rejection records the
       spread. At slow_hot the 30 samples span 20.38 to 21.16 dB (sigma 0.19 dB), so the
       nominal less three sigma is 20.2 dB (make mismatch at daa0447).
     - make mismatch (Mismatch of the 6 MHz rejection)
   * - 23
     - The differentiator's X node sat at 300 to 540 ohm against 1/(omega C_M) of about 1.1 kohm
       at 6 MHz, so its output current was tens of percent off at the blocker, and the boost
       loop had 46.0 degrees at fast_cold.
     - serious
     - The gain boost splits into a slow high-gain path to the NMOS mirror gates and a fast path
       coupled to the PMOS mirror and a short helper mirror. X stays below 75 ohm to 6 MHz and
       the transadmittance error within 10% at every corner with the cell extracted.
     - x_ohm and yerr (differentiator bench, printed at every corner); the row of
       signoff/vi_diff.toml; boost_loop_phase_margin (stb)
   * - 24
     - The bias start-up row could not fail: every judged branch was a plain mirror of the bench
       reference (worst 0.04%), and the gain-boost loop, the one loop that must come up by
       itself, was judged by nothing.
     - moderate
     - The row now also judges the boost branch (the current in Ra beside the boost device) and
       the fast path's branch (the current in Rq), read by Ohm's law, since the extracted netlist
       gives its devices no stable names. The ramp follows the sequencer's reset, with cm_rst and
       the clamp held. With cm_rst held low instead, the fast path's branch was 15% from its
       final value 2 us after the ramp at slow_cold (startup, differentiator extracted, in the
       tree before f3e7ea6).
     - bias_startup (startup)
   * - 25
     - The main loop's gain margin was 3.5 dB at 298 MHz at slow_cold and no row held it.
     - moderate
     - A project row holds the worst gain margin of the filter's loops to 6 dB, judged with the
       differentiator extracted.
     - loop_gain_margin (stb)
   * - 26
     - The common-mode loops are regenerative when broken (T = -52 at typical and -20.6 at
       slow_cold at 1 kHz), so an encirclement count read 0 or 2 for the same shape.
     - minor
     - The encirclement figure is dropped. The stb bench prints each common-mode loop's DC gain
       (cm_main_dc_gain, cm_feedback_dc_gain), and the closed-loop kick decides stability.
     - cm_main_dc_gain, cm_feedback_dc_gain and closed_loop_settles (stb)
   * - 27
     - The amp_feedback bench read 1 degree of margin at slow_cold because its load had no
       return path through the main amplifier.
     - moderate
     - Both amplifier benches now load their amplifier through the project's cells as the
       filter does: the biquad network, a differentiator behind the isolation resistors, and a
       main amplifier closed in its own RF and CF. They print gain, GBW, margins and output
       swing at every corner.
     - amp_main and amp_feedback block benches
   * - 28
     - Bandwidth: the kit's RC product spans more than the window, and the filter has no trim.
     - moderate
     - Third attempt: f3 centred geometrically between slow_hot and fast_cold on the transistor
       benches. It gives 1.55 MHz at slow_hot, 2.00 MHz at typical and 2.67 MHz at fast_cold with
       the differentiator extracted (ac, at daa0447). The row stays open in signoff/pending with
       the figures of all three attempts and the analysis of the RC spread (design notes, Filter
       network).
     - bandwidth (ac), signoff/pending
   * - 29
     - The boost loop oscillates under the 300 uA blocker. At the blocker's peaks the short NMOS
       mirror (Mh) or the PMOS mirror carries about 150 uA, so its gm, and the fast path's loop
       gain with it, rises five to ten times over the quiescent point, where each Mh device has
       3.2 uS at slow_cold. Simulated at fast_cold, the cell alone, driven at 6 MHz through 100
       ohm with 0.133 V (150 uA a side into C_M), rings near 380 MHz for about 40 ns of each
       blocker cycle, with 1.7 V peak to peak at q and 2.2 mA peak to peak in the output current.
       With 5 mV of drive it stays quiet. At typical it stays quiet at 0.133 V and rings near 375
       MHz at 0.2 V (225 uA a side). In the whole filter with the blocker bench's sources and a
       0.05 ns step, q swings 1.86 V peak to peak at 348 MHz without a break and the differential
       output carries 0.12 V peak to peak of it. The same filter without the blocker stays quiet.
       The blocker bench at fast_cold reads 2.08 dB of tone shift against 1 dB, and took
       11.5 minutes.
     - serious
     - Not fixed. Loading q with 1.2 kohm and 1.7 pF to vss removed the ringing in the cell, but
       in the filter at fast_cold it took the boost loop from 63 to 24 degrees and the outer
       loop's gain margin from 6.8 to 2.2 dB. 1 kohm of source degeneration on every helper and
       PMOS mirror device held the cell quiet at 150 uA a side but not at 225 uA, and 2 kohm ran
       out of headroom. The blocker bench, at its 2 ns step, read 2.08 dB at fast_cold with the
       earlier network and reads 0.18 dB now (CI run of 01711e3), so it neither shows nor rules
       out the ringing.
       A lag on q, 9.5 kohm in series with 0.12 pF a side, ends the ringing (17 mV peak to
       peak at q at fast_cold, extracted cell) and the oscillation of row 35, and the cell drawn
       with it passed DRC, LVS and its row, but the outer loop's gain margin at fast_hot fell to
       5.47 dB against the project's 6 (stb, scratch copy with the lines added to the extracted
       netlist), so it is not in the cell. The boost loop and the outer loop trade 15 to 21
       degrees for a dB (design notes, V-I differentiator).
       Later fixed with a stronger lag (row 37), with the loops recentred for it (row 40).
     - blocker_desensitisation (blocker) at every corner; the burst rows
   * - 30
     - At acab9a2 the amp_feedback and amp_main benches hang a differentiator directly on the
       biquad's outputs, with no R_iso, and the differentiator bench drives the cell from 50 ohm.
       These are the conditions that oscillated near 59 MHz, so the feedback amplifier's
       own-loop margins, its kick and its loop gain at 6 MHz, and the main amplifier's load, come
       from a filter that is not the one built. Worked by reading the decks.
     - moderate
     - The amplifier benches load every differentiator through citra_isolation.
       The differentiator bench keeps its 50 ohm source, and the boost loop's margin in the
       filter's own source is read by the stb bench: 47.7 degrees at slow_cold.
     - amp_main, amp_feedback and differentiator block benches; the stb rows (filter_loops.sp
       has the same cell)
   * - 31
     - The feedback amplifier's Miller capacitor, raised to 10 pF for the outer loop's gain
       margin, lowers its GBW from about 106 to 80 MHz. Simulated with the network as read, the ac
       bench gives 20.8 dB of rejection at typical, 20.6 at fast_hot, 20.9 at slow_hot, 22.0 at
       slow_cold and 23.8 at fast_cold, under the 21 dB design target at three corners. The same
       network with 7.5 pF gives 22.4, 23.2 and 22.2 dB at typical, fast_hot and slow_hot. With 10
       pF the stb bench at fast_cold gives the biquad's own loop 46.0 degrees and the outer loop
       6.8 dB of gain margin, so about 1 degree and 0.8 dB are left on the stability side too. In
       the same ac runs the bandwidth is 1.51 MHz at slow_hot and 2.61 MHz at fast_cold (finding
       9).
     - moderate
     - The feedback amplifier keeps 7.5 pF, and the outer loop's gain margin comes from Rcx
       (175 ohm) instead. The filter gave 20.8 dB of rejection at slow_hot and 5.6 dB of gain
       margin at fast_hot (ac and stb, at daa0447), and no setting of Cc, Rcx or the isolation
       resistors held 21 dB and 6 dB together. A faster main amplifier (600 um output stage,
       4.35 pF) moved the trade, and with Rcx at 150 ohm the filter gives 21.1 dB and 6.1 dB
       (ac and stb, CI run of 57e3627).
     - rejection (ac) at every corner; feedback_loop_phase_margin and loop_gain_margin (stb)
   * - 32
     - Well below the 0.94 MHz corner of Rgp and Cc the PMOS mirror's gates rest on the bias
       diode, so the PMOS mirror is a fixed 8 uA source and only the NMOS mirror follows the slow
       path. The current the active path can return on its positive half-cycle is then close to 8
       uA a side at X, 16 uA at the output, and at 500 kHz the PMOS mirror follows q by only about
       half. Worked by hand with C_IN = 60 pF, B near 0.8 and the feedback admittance: the active
       path carries about 9% of the input at 500 kHz and 13% at 1 MHz, so an in-band tone near 180
       uA at 500 kHz, less the PMOS mirror's share, cuts the NMOS mirror off on one half-cycle,
       and the boost loop loses its slow path there. Every bench uses a 10 uA tone.
     - minor
     - The specification sets no in-band level, so no change is made. The limit belongs in the
       model's swing limits, and a larger in-band tone in the differentiator bench would measure
       it.
     - nothing: the model clips the amplifiers' outputs, but its differentiator has no current
       limit (design notes, Model)
   * - 33
     - The design notes still give the feedback amplifier 18 pF of Cc with Rz near 370 ohm and 20
       pF output capacitors, CF = 170 pF and C_M = 24.6 pF. They record neither R_iso and the 59
       MHz oscillation it removed, nor Rcx, nor the class AB stages. signoff/pending gives 17.9 dB
       of rejection at slow_hot, where the ac bench now gives 20.9 dB, and the README results
       table is from be51312, older than every change reviewed here. Worked by reading.
     - minor
     - The design notes record each failure and its fix, signoff/pending gives the figures of
       this tree, and the README's table is refreshed from the CI run of this change.
     - README results table
   * - 34
     - Found in a last reading of the CI run of 01711e3: when cm_rst falls, the filter's supply
       current jumps from 8.2 to 42.7 mA at slow_hot and from 10.2 to 24.2 mA at fast_hot, and
       decays over about 10 us. In the system bench's wake-up it is still 21.5 mA 1 us after
       ready at slow_hot. Typical and the cold corners show none. Read from the start-up and
       system records, differentiator extracted.
     - moderate
     - Traced to the main amplifier: its CMFB cannot sink the 150 uA reset current, x1 sits
       high through the reset and falls at the release, and Cab carries that step onto the
       output PMOS gates. The gate short is now released about 0.4 us after cm_rst, once x1
       has settled (design notes, Amplifiers).
     - the start-up bench prints it as supply_error_pct, 0.06 to 0.59% in the CI run of
       57e3627; no row judges it
   * - 35
     - Found while tracing row 34: with the differentiator's schematic, the start-up bench's
       boost loop breaks into a 294 MHz oscillation at the release of cm_rst at slow_cold and
       fast_cold and holds it (1.5 V peak to peak at q, 55 mV on the outputs, 0.05 ns step).
       The extracted cell stays quiet at all five corners. Simulated.
     - serious
     - Not fixed. Isolation resistors of 85 or 70 ohm end it on the schematic but take the outer
       loop's gain margin to 5.5 and 5.0 dB at fast_hot, and 5 or 10 pF from the cell's inputs
       to vss end it at fast_cold only. It is the loop of row 29, whose repair
       needs the cell and its layout changed.
       The lag on q of row 29 ends it at slow_cold and fast_cold (startup, schematic), at the
       cost in the outer loop given there. Later fixed by the lag of row 37 (row 39).
     - make burst-schematic, which releases cm_rst in its record
   * - 36
     - The faster main amplifier (600 um output stage, 4.35 pF) costs the main loop its margin
       at the corner crossings: 44.2 degrees at slow_devices_low_rc, where it had 56.6, and a
       gain margin of 5.9 dB at fast_devices_high_rc. The outer loop gains there (5.6 and 5.8
       dB at the hot crossings, from 5.0 and 5.2). Simulated (make crossings, filter part, at
       57e3627).
     - moderate
     - Not fixed. 4.7 pF holds the main loop at 47.8 degrees at that crossing but leaves the
       outer loop 5.96 dB at fast_hot, a sign-off corner, and an Rz of 130 ohm took the main
       loop's gain margin to 2.7 dB at fast_devices_high_rc.
       With the wire loads and the recentring of row 40 (4.9 pF) the main loop keeps 48.1
       degrees at slow_devices_low_rc, and the outer loop 5.96 dB there (make crossings at
       b150cca).
     - make crossings; signoff/pending (loop_margins)
   * - 37
     - The specified blocker starts a limit cycle that outlives it. At slow_cold, differentiator
       extracted, the start-up bench with cm_rst released at 0.3 us, the clamp at 0.8 us and a
       300 uA-peak 6 MHz blocker from 1.0 to 2.0 us at a 0.05 ns step: q swings 1.44 V peak to
       peak near 233 MHz and still 1.41 V 0.6 us after the blocker, the outputs carry 77 mV
       above 100 MHz and the supply current stays 0.7 mA up. At fast_cold the blocker bench at a
       0.05 ns step oscillates for its whole record (9.3 mV at 273 MHz). The CI run of
       713019e's blocker record at slow_cold, at its 2 ns step, carries 5.5 mV near 238 MHz,
       while the tone row reads 0.26 dB. Simulated.
     - serious
     - A series RC of 2.0 kohm and 0.24 pF from each q to vss, which leaves the fast path about
       a sixth of its gain above 330 MHz, in the cell and its layout. The burst bench read 81 mV
       during and 77 mV after the burst at slow_cold before it (at af24816), and with it and the
       PTAT line of row 40 at most 1.02 mV during and 0.011 mV after at any corner (CI run of
       c84f734; design notes, V-I differentiator, with the lags tried).
     - burst rows (burst bench, five corners, differentiator extracted); make burst-schematic
   * - 38
     - Every stability row is small signal at the quiescent point, where the class AB mirrors
       idle at 8 uA. At the blocker's peaks their gm is five to ten times larger, and the only
       closed-loop check was a 20 uA kick. The blocker row reads only the tone. Worked from the
       rows and the benches.
     - serious
     - The burst bench starts from a DC point with cm_rst and the clamp asserted, releases them
       in the sequencer's order, then switches a 300 uA-peak 6 MHz blocker on and off at zero
       crossings, at a 0.05 ns step. Its measurement high-passes the whole record at 50 MHz
       before windowing. Seven project rows judge the content after the release, during the
       burst and after it, on the differential output and the common mode, and the supply
       current's change. The stb rows stay for the small-signal loops.
     - burst rows at every corner in CI
   * - 39
     - Quiet extracted, oscillating on the schematic: from the cm_rst release at slow_cold, with
       the differentiator's schematic, q oscillates at 1.53 V peak to peak near 293 to 300 MHz
       and is still 1.50 V at 1.5 us. The extracted cell is quiet only because of 80 to 250 fF
       of wiring on q, gp, gh and a. Simulated.
     - serious
     - The lag of row 37, and the drawn cell's schematic is simulated with estimated wire loads
       (design/wire_loads.py, build/wired). With both, the schematics are quiet after the
       release, during the burst and after it at the five corners.
     - make burst-schematic (Burst on the schematics)
   * - 40
     - The amplifiers carry no wire loads, which the specification asks of every schematic.
       With 0.25 fF per um of attached device width on their internal nodes, stb at fast_hot
       gives 41.8 degrees in the main loop, 5.81 dB of gain margin and 46.3 degrees in the main
       common-mode loop. Simulated.
     - serious
     - Every internal net of the main and feedback amplifiers and the bias carries 108 fF plus
       0.054 fF per um of attached width, the line through the drawn differentiator's extracted
       nets (design notes, Wire loads and the loops recentred). With them and the lag, the
       loops were recentred: main Miller capacitors 4.9 pF, feedback amplifier Rz 165 ohm, and a
       PTAT line of 70 uA for the differentiator, which gives the outer loop about 1.5 dB at the
       hot corners. The five corners keep 48.8 degrees in the main loops and 6.7 dB of gain
       margin, and the biquad's own loop 47.7 degrees at fast_hot; at the crossings the outer
       loop keeps 5.96 dB at slow_devices_low_rc and the biquad's loop 47.2 degrees.
     - stb and ac rows at every corner; make crossings; signoff/pending (loop_margins)
   * - 41
     - The lag bounds the boost loop only a little above the specified blocker. On the burst
       bench at slow_cold, extracted, at 15fcb9c, a blocker of 350 and 400 uA peak gives 3.3
       and 14.5 mV above 50 MHz during the burst, with q oscillating near 273 MHz through it and
       12 to 14 mV on the virtual grounds. It stops with the blocker. Simulated.
     - serious
     - Partly fixed. The PTAT line of row 40 lowers the boost loop's gain when cold: at f63c823
       (50 uA line) 350, 400 and 450 uA gave 1.2, 3.6 and 10.8 mV at slow_cold, and at b150cca
       (70 uA) 1.2, 5.1 and 14.6 mV at slow_cold and 0.4, 1.1 and 5.2 mV at fast_cold, with
       nothing left after the burst. The loop still rings at 1.3 times the blocker. Bounding
       the mirror inputs' peak gm is the repair left (design notes, Wire loads and the loops
       recentred).
     - burst benches at 350 to 450 uA (scratch copies, not in CI); signoff/pending
       (burst_margin)
   * - 42
     - The wire-load line is too light for the amplifiers' large multi-finger devices. Its
       slope (0.055 fF/um, standard error about 0.15) is applied to nets of 3 to 10 mm, and a
       kit-generated 180-finger pfet_01v8 extracted alone shows about 0.15 fF/um on each of
       drain and source and 109 fF of well on the tail. With 108 fF plus 0.15 fF/um the main
       loop keeps 45.5 degrees at fast_cold and 44.2 at slow_devices_low_rc. Simulated, on a
       copy of 15fcb9c.
     - moderate
     - Not fixed. The estimate stays the line read from the drawn cell, and the amplifiers'
       drawings will decide their loads, after which the Miller capacitors are recentred. With
       the 4.9 pF of row 40 and the heavier estimate the main loop keeps 45.8 and 45.4 degrees
       there (stb on a copy of 94764d0).
     - stb at the five corners and make crossings; signoff/pending (wire_load_estimate)
   * - 43
     - The recentring that pays for the lag costs rejection margin: 20.4 dB at slow_hot at
       15fcb9c against 21.1 dB before, and a mean less three sigma of 19.99 dB over 30 samples.
       Simulated.
     - moderate
     - The PTAT line gave the outer loop room for the feedback amplifier's 7.5 pF and Rcx of
       150 ohm: 21.07 dB at slow_hot and 20.75 dB for the mean less three sigma at b150cca.
       Rcx also sets the biquad's own-loop margin (row 40).
     - ac rejection row; make mismatch
   * - 44
     - The burst bench starts with the bias already on, so it cannot see the wake from
       power-down. With bias_en raised at 50 ns, cm_rst released at 1.3 us and the clamp at 1.8 us
       (0.05 ns step), q rings near 200 MHz while it rises: 0.70 V peak to peak above 50 MHz at
       slow_cold and 0.65 V at fast_cold in the last 0.15 us before the release at 713019e, 0.07
       and 0.40 V at b150cca, with up to 3.5 mV on the clamped common mode. 0.05 us after the
       release q is quiet at both. Simulated.
     - moderate
     - Not fixed. The outputs are clamped and the common mode held while it rings, and the
       release has started no limit cycle at any corner in the burst bench or this one. A
       reset switch from gh to hb, like gp's, left the ring as it was on the schematics with
       wire loads (0.40 against 0.42 V at fast_cold before the release, scratch copy of
       b150cca).
     - the wake variant of the burst bench at slow_cold and fast_cold (scratch copies, not in
       CI); signoff/pending (wake_ringing)
   * - 45
     - Three resistor values in the comments and notes disagree with the kit model at tt:
       the lag's resistor is 2.0 kohm (written 1.6), the feedback amplifier's Rz 215 ohm
       (written 190) and Rcx 168 ohm (written 172), so the lag's zero sits near 330 MHz, not
       410. Worked with ngspice op on the kit models.
     - minor
     - The comments, the notes' table and the layout script's values now give the model's
       figures (2.0 kohm, 165 ohm for the Rz now drawn, 168 ohm). The figures came from
       simulations of the model and stand.
     - none; read at review
   * - 46
     - The documents gave the power-down current without saying that the sequencer's kit cells
       carry no wiring, and did not say that power-up needs pd or rst_n asserted.
     - moderate
     - Both stated in the datasheet and README.
     - none; read at review

Cases worked in the first two readings that held: tail headroom at slow_cold (67, 58 and 62 mV
above Vdsat), VOCM wake-up (0.27 us time constant, settled before ready), the 29.5 uA of the bench
load on each output, the common-mode reset from both rails at all five corners, the closed-loop
kick at all five corners, the outer and boost loops (70 to 82 degrees), the ideal synthesis and
the biquad's swing for the blocker (48 to 101 mV).

Cases worked in the third reading that held: R_iso adds 1.3 nV/rtHz in series with C_M, about 0.5
pA/rtHz a side at the mirror output at 1 MHz, and Rcx adds less than 0.1 pA/rtHz. The noise of Rgp
and Rgh moves the input and output devices of a mirror alike, so only the current through C_M
reaches the output, and the noise of Rg and Rab in the amplifiers is divided by the Miller loop to
about 0.04 nV/rtHz at the input. In the ac bench R_iso costs 0.2 to 0.3 dB of rejection and 0.05
to 0.06 MHz of bandwidth, and Rcx 0.1 to 0.2 dB (typical and fast_hot, simulated). The main
amplifier's L = 0.18 um output stage runs at 1.19 mA at typical and 1.43 mA at fast_hot, and the
filter draws 7.76 mA at typical (operating point, simulated). The common-mode loops keep DC loop
gains of 13.7 and 12.3 with 59.5 and 71.3 degrees at fast_cold (stb). At wake-up the rise of q
from 0 V kicks gh about 0.8 V up, since gh has no reset switch, but it decays with 85 ns well
inside the 1.25 us reset and moves only the common mode. In power-down q, gh, gn and X go to vss
and gp and a to vdd, with no path left. The boost loop has no second DC solution, because gp and
gh are capacitively coupled and a low X lifts a, drops gn and lets X rise again. At slow_cold q
rests at 0.83 V with 0.79 V across Mpc against 0.16 V of Vdsat, enough for its swing, and a 2%
ratio error in the Mh mirror at 150 uA shifts the outputs by about 1 mV during the blocker. The
filter without the blocker stays quiet at fast_cold with a 0.05 ns step.

Cases worked in the fresh reading of the repair that held, at 15fcb9c with the differentiator
extracted: the burst at slow_cold_high_supply (0.55 mV during, handover harmonics near 66 MHz on
q, no limit cycle); the blocker switched at its peaks with 1 ns edges (0.68 mV during, 0.026 mV
after); four mismatch samples at slow_cold (0.63 to 0.77 mV); the schematic case with lq's load
at its extracted 13 fF in place of the estimate's 108 fF (0.767 against 0.773 mV); noise at
slow_hot (8.39 pA/rtHz, and Rlag adds about 73 pV/rtHz at q against Rq's 12 nV/rtHz); q's
impedance at 6 MHz, which the lag moves by 0.4% and 5 degrees; power-down, where Clag blocks DC
and q sits at vss through Rq; the burst bench's windows and high-pass, whose after window and
supply row would catch a limit cycle that outlives the burst; and the estimate's 108 fF on nets
with no device, whose poles sit in the GHz.

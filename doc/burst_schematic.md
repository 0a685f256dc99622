# Burst on the schematics

The filter's rows simulate the differentiator's extracted netlist, whose wiring loads q, a and the
mirror gates by 80 to 250 fF. Its schematic carries no wire loads, because LVS refuses ideal
capacitors in a drawn cell's schematic, and without them it oscillated after the common-mode reset
where the extracted cell stayed quiet. `make burst-schematic` therefore runs the burst bench with
every cell from its schematic: the three undrawn cells carry their own wire loads, and the
differentiator's schematic gets the same estimate in a generated copy (build/wired, design notes,
Wire loads and the loops recentred). The limits are those of the burst rows in CI.

The figures below are from that target run on commit f63c823 (build/burst_schematic.log). Content
is the peak to peak of the output above 50 MHz, in mV, after the release (0.70 to 0.95 us), during
the 300 uA-peak 6 MHz burst (1.05 to 1.95 us) and after it (2.10 to 2.50 us).

| Corner | Release, diff / cm | Burst, diff / cm | After, diff / cm | Supply before, after (mA) | Change (%) |
|---|---|---|---|---|---|
| typical | 0.028 / 0.001 | 0.94 / 0.43 | 0.007 / 0.002 | 8.584, 8.565 | 0.22 |
| slow_hot | 0.030 / 0.011 | 1.09 / 0.52 | 0.003 / 0.001 | 8.173, 8.154 | 0.24 |
| slow_cold | 0.025 / 0.014 | 1.13 / 0.51 | 0.010 / 0.002 | 7.106, 7.092 | 0.20 |
| fast_cold | 0.024 / 0.001 | 0.70 / 0.29 | 0.015 / 0.006 | 9.152, 9.132 | 0.22 |
| fast_hot | 0.030 / 0.002 | 0.83 / 0.37 | 0.010 / 0.003 | 10.020, 9.988 | 0.32 |
| limit | 1 / 1 | 5 / 5 | 1 / 1 | | 1 |

Every case is met. The schematics read slightly more during the burst than the extracted cell
(0.54 to 1.02 mV, burst bench at f63c823). The drawing puts 254 fF on q, most of it coupling to
gp and gh beside Cc and Ch and about 70 fF to the rails, where the line estimate puts 116 fF to
vss. Before the lag on q, and with wire loads on the
differentiator alone, the same target read 26.9 mV during the burst at slow_cold and 5.5 mV at
fast_cold, with no limit cycle left after it (run on commit 9b159cf). What remains during the
burst is a short, damped ring near 250 MHz at each class AB handover at the cold corners, and
the blocker's own harmonics above 50 MHz at the hot ones.

# Burst on the schematics

The filter's rows simulate the differentiator's extracted netlist, whose wiring loads q, a and the
mirror gates by 80 to 250 fF. Its schematic carries no wire loads, because LVS refuses ideal
capacitors in a drawn cell's schematic, and without them it oscillated after the common-mode reset
where the extracted cell stayed quiet. `make burst-schematic` therefore runs the burst bench with
every cell from its schematic: the three undrawn cells carry their own wire loads, and the
differentiator's schematic gets the same estimate in a generated copy (build/wired, design notes,
Wire loads and the loops recentred). The limits are those of the burst rows in CI.

The figures below are from that target run on commit b150cca (build/burst_schematic.log). Content
is the peak to peak of the output above 50 MHz, in mV, after the release (0.70 to 0.95 us), during
the 300 uA-peak 6 MHz burst (1.05 to 1.95 us) and after it (2.10 to 2.50 us).

| Corner | Release, diff / cm | Burst, diff / cm | After, diff / cm | Supply before, after (mA) | Change (%) |
|---|---|---|---|---|---|
| typical | 0.027 / 0.001 | 0.59 / 0.26 | 0.008 / 0.001 | 8.949, 8.927 | 0.24 |
| slow_hot | 0.030 / 0.011 | 0.75 / 0.36 | 0.005 / 0.001 | 8.527, 8.497 | 0.35 |
| slow_cold | 0.025 / 0.014 | 0.78 / 0.36 | 0.005 / 0.001 | 7.359, 7.341 | 0.24 |
| fast_cold | 0.024 / 0.001 | 0.44 / 0.18 | 0.012 / 0.002 | 9.527, 9.505 | 0.23 |
| fast_hot | 0.029 / 0.002 | 0.48 / 0.20 | 0.013 / 0.001 | 10.522, 10.488 | 0.32 |
| limit | 1 / 1 | 5 / 5 | 1 / 1 | | 1 |

Every case is met, and the schematics read close to the extracted cell in CI (CITRA datasheet,
Electrical characteristics).
The drawing puts 254 fF on q, most of it coupling to gp and gh beside Cc and Ch and about 70 fF
to the rails, where the line estimate puts 116 fF to vss. Before the lag on q, and with wire
loads on the differentiator alone, the same target read 26.9 mV during the burst at slow_cold
and 5.5 mV at fast_cold, with no limit cycle left after it (run on commit 9b159cf). What remains
during the burst is a short, damped ring near 250 MHz at each class AB handover at the cold
corners, and the blocker's own harmonics above 50 MHz at the hot ones.

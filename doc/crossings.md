# Corner crossings

The five sign-off corners pair slow devices with high passives and the low supply, and fast
devices with low passives and the high supply. The specification's ranges also allow the
pairings below, which `make crossings` runs from design/crossings.toml: each block's bench on
the schematics, and the ac and stb benches with the differentiator extracted. Every figure below
is from that target run on commit b150cca (the run folders under build/signoff/crossings/).

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_cold_high_supply | ss | 1.98 V | -40 C | high |
| slow_devices_low_rc | ss | 1.62 V | 85 C | low |
| fast_devices_high_rc | ff | 1.98 V | -40 C | high |

## Filter

| Figure | fast_hot_low_supply | slow_cold_high_supply | slow_devices_low_rc | fast_devices_high_rc | Row |
|---|---|---|---|---|---|
| -3 dB bandwidth (MHz) | 2.52 | 1.68 | 2.53 | 1.67 | 1.6 to 2.6 |
| rejection at 6 MHz (dB) | 22.0 | 22.8 | 22.0 | 22.8 | at least 20 |
| stopband, 6 to 30 MHz (dB) | 14.8 | 19.9 | 14.4 | 20.2 | stretch, at least 20 |
| main loop margin (deg) | 50.6 | 61.7 | 48.1 | 65.1 | at least 45 |
| feedback loop margin (deg) | 47.2 | 49.9 | 47.2 | 49.9 | at least 45 |
| boost loop margin (deg) | 66.8 | 50.1 | 67.3 | 50.1 | at least 45 |
| main common-mode loop margin (deg) | 52.6 | 61.5 | 51.9 | 61.8 | at least 45 |
| worst gain margin (dB) | 6.2 (outer) | 6.8 (main) | 6.0 (outer) | 6.2 (main) | at least 6 |
| closed-loop kick settles | yes | yes | yes | yes | |

Rejection holds with 2 dB of margin at every crossing, and the bandwidth falls inside the window
at all four, because each crossing pairs the passives' corner with the temperature that moves the
resistors the other way. Every phase margin holds its 45 degree row, and the boost loop, which
fell to 42.0 and 43.1 degrees at the cold crossings at 1.98 V before the lag on q and the PTAT
line, keeps 50 degrees there. Two figures miss what we aim for. The biquad's own loop keeps 47.2
degrees at the two hot crossings at 1.62 V, against the 48 degrees that we aim for, because
Rcx, which sets it with the network's Q, went back to 150 ohm for rejection. The outer loop's
gain margin is 5.96 dB at slow_devices_low_rc, against the project's 6 dB. Both stand in
signoff/pending.

## Blocks

| Figure | fast_hot_low_supply | slow_cold_high_supply | slow_devices_low_rc | fast_devices_high_rc |
|---|---|---|---|---|
| bias: VOCM over vdd | 0.2490 | 0.2493 | 0.2487 | 0.2494 |
| bias: supply current (uA) | 222.5 | 178.6 | 226.8 | 175.7 |
| main amplifier: GBW (MHz) | 173 | 214 | 172 | 215 |
| main amplifier: output gm (mS) | 40.2 | 55.3 | 37.6 | 61.9 |
| main amplifier: loop margin in its load (deg) | 52.1 | 65.2 | 49.8 | 68.2 |
| main amplifier: saturation margin (mV) | 68 | 215 | 69 | 218 |
| main amplifier: power-down leakage (uA) | 0.059 | 0.0001 | 0.0033 | 0.0005 |
| feedback amplifier: GBW (MHz) | 100 | 122 | 98 | 123 |
| feedback amplifier: output gm (mS) | 21.4 | 30.5 | 21.1 | 31.6 |
| feedback amplifier: own loop, outer loop open (deg) | 3.8 | 14.1 | 3.7 | 14.3 |
| differentiator: largest X impedance to 6 MHz (ohm) | 72 | 30 | 76 | 29 |
| differentiator: boost loop margin, 50 ohm source (deg) | 42.4 | 38.0 | 42.0 | 38.6 |
| differentiator: output noise at 1 MHz (pA/rtHz) | 7.14 | 6.62 | 7.06 | 6.72 |

The bias cell draws about 45 uA more at the hot crossings than at the cold ones, because the
differentiator's line is now PTAT. Every amplifier bench ran to its end this time, the power-down
and common-mode reset transients included, which at 57e3627 had not ended after 28 minutes at the
cold crossings at 1.98 V.

The differentiator's block bench drives the cell from 50 ohm and a fixed 50 uA, not from the
isolation resistors and the PTAT line, and there the lag costs its boost loop about 10 degrees
(48.8 to 51.7 at daa0447). In the filter the same loop keeps 50 degrees or more at every crossing
(stb, above).

The feedback amplifier's bench opens the outer loop by returning the differentiator's outputs to
vocm through 25 ohm, and the biquad's own loop then keeps only 3.7 to 14 degrees. In the filter,
with the outer loop closed, the same loop keeps 47 degrees or more at every corner and crossing
(stb). The block bench's break no longer stands for the filter's loop, and it stays open in
signoff/pending.

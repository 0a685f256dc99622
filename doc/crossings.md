# Corner crossings

The five sign-off corners pair slow devices with high passives and the low supply, and fast
devices with low passives and the high supply. The specification's ranges also allow the
pairings below, which `make crossings` runs from design/crossings.toml: each block's bench on
the schematics, and the ac and stb benches with the differentiator extracted. Every figure below
is from that target run on commit f63c823 (the run folders under build/signoff/crossings/).

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_cold_high_supply | ss | 1.98 V | -40 C | high |
| slow_devices_low_rc | ss | 1.62 V | 85 C | low |
| fast_devices_high_rc | ff | 1.98 V | -40 C | high |

## Filter

| Figure | fast_hot_low_supply | slow_cold_high_supply | slow_devices_low_rc | fast_devices_high_rc | Row |
|---|---|---|---|---|---|
| -3 dB bandwidth (MHz) | 2.49 | 1.66 | 2.51 | 1.65 | 1.6 to 2.6 |
| rejection at 6 MHz (dB) | 21.9 | 22.6 | 21.9 | 22.6 | at least 20 |
| stopband, 6 to 30 MHz (dB) | 13.9 | 19.2 | 13.6 | 19.4 | stretch, at least 20 |
| main loop margin (deg) | 47.9 | 60.5 | 45.5 | 63.9 | at least 45 |
| feedback loop margin (deg) | 48.0 | 50.6 | 48.0 | 50.6 | at least 45 |
| boost loop margin (deg) | 65.7 | 58.3 | 64.8 | 58.2 | at least 45 |
| main common-mode loop margin (deg) | 51.9 | 60.7 | 51.1 | 61.0 | at least 45 |
| worst gain margin (dB) | 5.7 (outer) | 6.6 (main) | 5.5 (outer) | 6.1 (main) | at least 6 |
| closed-loop kick settles | yes | yes | yes | yes | |

Rejection holds with 1.9 dB of margin at every crossing, and the bandwidth falls inside the
window at all four, because each crossing pairs the passives' corner with the temperature that
moves the resistors the other way. Every phase margin holds its 45 degree row, and the boost loop,
which fell to 42.0 and 43.1 degrees at the cold crossings at 1.98 V before the lag on q and the
PTAT line, now keeps 58 degrees there. Three figures miss what we aim for. The outer loop's gain
margin is 5.7 and 5.5 dB at the two hot crossings at 1.62 V, against the project's 6 dB, and
the main loop keeps 45.5 degrees at slow_devices_low_rc, where slow devices at 85 C meet the fast
network, and 47.9 degrees at fast_hot_low_supply, against the 48 degrees that we keep at the
sign-off corners. The biquad's own loop keeps 7.6 dB or more of gain margin; with its Rz at 215
ohm it had kept 5.0 and 5.3 dB at the cold crossings (at 15fcb9c). The misses stand in
signoff/pending.

## Blocks

| Figure | fast_hot_low_supply | slow_cold_high_supply | slow_devices_low_rc | fast_devices_high_rc |
|---|---|---|---|---|
| bias: VOCM over vdd | 0.2490 | 0.2493 | 0.2487 | 0.2494 |
| bias: supply current (uA) | 197.5 | 163.3 | 200.9 | 160.8 |
| main amplifier: GBW (MHz) | 180 | 222 | 178 | 224 |
| main amplifier: output gm (mS) | 40.2 | 55.3 | 37.6 | 61.9 |
| main amplifier: loop margin in its load (deg) | 50.3 | 62.6 | 47.9 | 65.6 |
| main amplifier: saturation margin (mV) | 68 | 215 | 69 | 218 |
| main amplifier: power-down leakage (uA) | 0.059 | 0.0004 | 0.0033 | 0.0005 |
| feedback amplifier: GBW (MHz) | 100 | 122 | 98 | 123 |
| feedback amplifier: output gm (mS) | 21.4 | 30.5 | 21.1 | 31.6 |
| feedback amplifier: own loop, outer loop open (deg) | 4.5 | 14.9 | 4.4 | 15.1 |
| differentiator: largest X impedance to 6 MHz (ohm) | 72 | 30 | 76 | 29 |
| differentiator: boost loop margin, 50 ohm source (deg) | 42.4 | 38.0 | 42.0 | 38.6 |
| differentiator: output noise at 1 MHz (pA/rtHz) | 7.14 | 6.62 | 7.06 | 6.72 |

The bias cell draws about 40 uA more at the hot crossings than at the cold ones, because the
differentiator's line is now PTAT. Every amplifier bench ran to its end this time, the power-down
and common-mode reset transients included, which at 57e3627 had not ended after 28 minutes at the
cold crossings at 1.98 V.

The differentiator's block bench drives the cell from 50 ohm and a fixed 50 uA, not from the
isolation resistors and the PTAT line, and there the lag costs its boost loop about 10 degrees
(48.8 to 51.7 at daa0447). In the filter the same loop keeps 58 degrees or more at every crossing
(stb, above).

The feedback amplifier's bench opens the outer loop by returning the differentiator's outputs to
vocm through 25 ohm, and the biquad's own loop then keeps only 4.4 to 15 degrees. In the filter,
with the outer loop closed, the same loop keeps 48 degrees or more at every corner and crossing
(stb). The block bench's break no longer stands for the filter's loop, and it stays open in
signoff/pending.

# Corner crossings

The five sign-off corners pair slow devices with high passives and the low supply, and fast
devices with low passives and the high supply. The specification's ranges also allow the
pairings below, which `make crossings` runs from design/crossings.toml: each block's bench on
the schematics, and the ac and stb benches with the differentiator extracted. The filter's
figures are from the ac and stb part of that target run on commit 57e3627, and the blocks'
figures from the whole target on commit daa0447, before the main amplifier was made faster (the
run folders under build/signoff/crossings/).

| Crossing | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_cold_high_supply | ss | 1.98 V | -40 C | high |
| slow_devices_low_rc | ss | 1.62 V | 85 C | low |
| fast_devices_high_rc | ff | 1.98 V | -40 C | high |

## Filter

| Figure | fast_hot_low_supply | slow_cold_high_supply | slow_devices_low_rc | fast_devices_high_rc | Row |
|---|---|---|---|---|---|
| -3 dB bandwidth (MHz) | 2.51 | 1.68 | 2.52 | 1.67 | 1.6 to 2.6 |
| rejection at 6 MHz (dB) | 22.2 | 22.8 | 22.2 | 22.8 | at least 20 |
| stopband, 6 to 30 MHz (dB) | 13.3 | 19.8 | 12.9 | 20.1 | stretch, at least 20 |
| main loop margin (deg) | 46.6 | 59.3 | 44.2 | 62.8 | at least 45 |
| feedback loop margin (deg) | 47.7 | 49.8 | 47.6 | 49.8 | at least 45 |
| boost loop margin (deg) | 64.5 | 43.1 | 61.1 | 42.0 | at least 45 |
| worst gain margin (dB) | 5.8 (outer) | 6.4 (main) | 5.6 (outer) | 5.9 (main) | at least 6 |
| closed-loop kick settles | yes | yes | yes | yes | |

Rejection holds with 2 dB of margin at every crossing, and the bandwidth falls inside the window
at all four, because each crossing pairs the passives' corner with the temperature that moves
the resistors the other way. Three rows are missed. The boost loop falls to 42.0 and 43.1 degrees
at the two cold crossings at 1.98 V (it keeps 48.1 degrees at slow_cold). The worst gain margin
is 5.6 and 5.8 dB in the outer loop at the two hot crossings at 1.62 V, and 5.9 dB in the main
loop at fast_devices_high_rc. The main loop keeps only 44.2 degrees at slow_devices_low_rc,
where slow devices at 85 C meet the fast network.

The faster main amplifier moved these figures. With the circuit of daa0447 the outer loop had
5.0 and 5.2 dB at the hot crossings and the main loop 56.6 degrees or more. With 4.7 pF of Miller
capacitance in place of 4.35 pF the main loop keeps 47.8 degrees at slow_devices_low_rc, but the
outer loop's gain margin at fast_hot falls to 5.96 dB, under the row at a sign-off corner, and
an Rz of 130 ohm took the main loop's gain margin to 2.7 dB at fast_devices_high_rc (ac and stb,
sign-off corners and crossings, trial copies of 57e3627). The cell keeps 4.35 pF, and the
crossing misses stand in signoff/pending.

## Blocks

These figures are from the circuits of daa0447, with the main amplifier's 450 um output stage and
5.9 pF, and were not run again on 57e3627.

| Figure | fast_hot_low_supply | slow_cold_high_supply | slow_devices_low_rc | fast_devices_high_rc |
|---|---|---|---|---|
| bias: VOCM over vdd | 0.2490 | 0.2493 | 0.2487 | 0.2494 |
| bias: supply current (uA) | 155.7 | 158.5 | 157.0 | 156.5 |
| main amplifier: GBW (MHz) | 143 | 177 | 141 | 178 |
| main amplifier: output gm (mS) | 31.1 | 42.4 | 29.0 | 47.5 |
| main amplifier: loop margin in its load (deg) | 58.6 | 74.5 | 56.3 | 77.9 |
| main amplifier: saturation margin (mV) | 68 | 215 | 69 | 218 |
| feedback amplifier: GBW (MHz) | 100 | 123 | 99 | 124 |
| feedback amplifier: output gm (mS) | 21.6 | 30.7 | 21.3 | 31.8 |
| feedback amplifier: own loop, outer loop open (deg) | 4.6 | 14.9 | 4.5 | 15.0 |
| differentiator: largest X impedance to 6 MHz (ohm) | 73 | 31 | 77 | 29 |
| differentiator: boost loop margin, 50 ohm source (deg) | 51.7 | 48.8 | 51.0 | 49.3 |
| differentiator: output noise at 1 MHz (pA/rtHz) | 7.14 | 6.62 | 7.05 | 6.72 |

The amplifier benches at slow_cold_high_supply and fast_devices_high_rc printed every figure of
their loops and gains, but their last transients (power-down leakage and the common-mode reset
from both rails) fell back to a transient operating point and had not ended after 28 minutes, so
those runs were stopped and give no leakage or reset figures. The same happened to both
amplifier benches at typical.

The feedback amplifier's bench opens the outer loop by returning the differentiator's outputs to
vocm through 25 ohm, and with Rcx at 175 ohm the biquad's own loop then kept only 4.5 to 15
degrees. In the filter, with the outer loop closed, the same loop keeps 48.7 degrees or more at
every corner and crossing (stb). The block bench's break no longer stands for the filter's loop,
and it stays open in signoff/pending.

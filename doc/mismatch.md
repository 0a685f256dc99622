# Mismatch of the 6 MHz rejection

The notch that sets the 6 MHz rejection comes from the balance between the CF current and the
current that the V-I differentiator returns to each virtual ground. Mismatch reaches it through
the mirror ratio N, the two C_M arrays, the biquad's network and the amplifiers' offsets. The
differentiator's mirrors are drawn as interleaved common-centroid rows and its C_M units in an
A B B A array, and the filter's benches simulate its extracted netlist, where every finger of a
mirror draws its own mismatch.

`make mismatch` runs the ac bench with 30 fixed-seed samples (seed 2026) of the kit's mismatch
models at typical and at slow_hot, the corner where rejection is lowest. The figures below are
from that run at commit f63c823 (build/mismatch/ac.log and the samples' ac records), with the
differentiator extracted. The nominal column is the same run's ac bench without mismatch, and
three sigma is taken about the samples' mean.

| Figure | Corner | Nominal | Mean | Least sample | Greatest sample | Sigma | Mean less 3 sigma |
|---|---|---|---|---|---|---|---|
| rejection at 6 MHz (dB) | typical | 21.69 | 21.72 | 21.41 | 21.95 | 0.156 | 21.25 |
| rejection at 6 MHz (dB) | slow_hot | 20.89 | 20.90 | 20.63 | 21.10 | 0.125 | 20.53 |
| -3 dB bandwidth (MHz) | typical | 2.01 | 2.01 | 1.98 | 2.03 | 0.015 | |
| -3 dB bandwidth (MHz) | slow_hot | 1.55 | 1.55 | 1.53 | 1.57 | 0.012 | |
| stopband, 6 to 30 MHz (dB) | typical | 16.64 | 16.70 | 16.13 | 17.13 | 0.213 | |
| stopband, 6 to 30 MHz (dB) | slow_hot | 16.64 | 16.69 | 16.24 | 17.06 | 0.178 | |
| transimpedance at 100 kHz (dBohm) | typical | 59.99 | | 59.91 | 60.11 | 0.048 | |

Every sample holds the 20 dB limit, the least with 0.63 dB to spare at slow_hot, and the mean
less three sigma there is 20.53 dB. The repair for large signals cost 0.2 dB of rejection at
slow_hot (21.12 dB at 57e3627, where the same run gave a nominal less three sigma of 20.65 dB):
the lag on q takes gain margin from the outer loop, and Rcx buys it back at the price of
rejection (design notes, V-I differentiator). With the circuit of 72b3bb8, before the PTAT line
let the feedback amplifier return to 7.5 pF, the same run gave 20.42 dB nominal and 19.99 dB
for the mean less three sigma at slow_hot. Thirty samples estimate sigma to within about 13%.

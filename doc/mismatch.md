# Mismatch of the 6 MHz rejection

The notch that sets the 6 MHz rejection comes from the balance between the CF current and the
current that the V-I differentiator returns to each virtual ground. Mismatch reaches it through
the mirror ratio N, the two C_M arrays, the biquad's network and the amplifiers' offsets. The
differentiator's mirrors are drawn as interleaved common-centroid rows and its C_M units in an
A B B A array, and the filter's benches simulate its extracted netlist, where every finger of a
mirror draws its own mismatch.

`make mismatch` runs the ac bench with 30 fixed-seed samples (seed 2026) of the kit's mismatch
models at typical and at slow_hot, the corner where rejection is lowest. The figures below are
from that run at commit 57e3627 (build/mismatch/ac.log), with the differentiator extracted.

| Figure | Corner | Nominal | Least sample | Greatest sample | Sigma | Nominal less 3 sigma |
|---|---|---|---|---|---|---|
| rejection at 6 MHz (dB) | typical | 21.87 | 21.53 | 22.18 | 0.192 | 21.30 |
| rejection at 6 MHz (dB) | slow_hot | 21.12 | 20.85 | 21.37 | 0.155 | 20.65 |
| -3 dB bandwidth (MHz) | typical | 2.02 | 2.00 | 2.05 | 0.015 | |
| -3 dB bandwidth (MHz) | slow_hot | 1.57 | 1.55 | 1.59 | 0.012 | |
| stopband, 6 to 30 MHz (dB) | typical | 16.93 | 16.59 | 17.22 | 0.154 | |
| stopband, 6 to 30 MHz (dB) | slow_hot | 16.93 | 16.67 | 17.20 | 0.130 | |
| transimpedance at 100 kHz (dBohm) | typical | 59.99 | 59.89 | 60.16 | 0.061 | |

At slow_hot every sample holds the 20 dB limit with 0.85 dB to spare, and the nominal less three
sigma is 20.65 dB. The spread is a fifth of what the first cut showed (sigma 0.9 dB at typical),
where the notch sat on a steep flank near 6 MHz. The nominal figures are those of the CI run of
the same commit. With the circuit of daa0447 (Rcx of 175 ohm and the slower main amplifier) the
same run gave a sigma of 0.187 dB and a least sample of 20.38 dB at slow_hot. Thirty samples
estimate sigma to within about 13%.

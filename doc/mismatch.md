# Mismatch of the 6 MHz rejection

The notch that sets the 6 MHz rejection comes from the balance between the CF current and the
current that the V-I differentiator returns to each virtual ground. Mismatch reaches it through
the mirror ratio N, the two C_M arrays, the biquad's network and the amplifiers' offsets. The
differentiator's mirrors are drawn as interleaved common-centroid rows and its C_M units in an
A B B A array, and the filter's benches simulate its extracted netlist, where every finger of a
mirror draws its own mismatch.

`make mismatch` runs the ac bench with 30 fixed-seed samples (seed 2026) of the kit's mismatch
models at typical and at slow_hot, the corner where rejection is lowest. The figures below are
from that run at commit daa0447 (build/mismatch/ac.log), with the differentiator extracted.

| Figure | Corner | Nominal | Least sample | Greatest sample | Sigma | Nominal less 3 sigma |
|---|---|---|---|---|---|---|
| rejection at 6 MHz (dB) | typical | 21.65 | 21.16 | 22.21 | 0.243 | 20.92 |
| rejection at 6 MHz (dB) | slow_hot | 20.77 | 20.38 | 21.16 | 0.187 | 20.21 |
| -3 dB bandwidth (MHz) | typical | 2.00 | 1.96 | 2.02 | 0.016 | |
| -3 dB bandwidth (MHz) | slow_hot | 1.55 | 1.52 | 1.57 | 0.012 | |
| stopband, 6 to 30 MHz (dB) | typical | 16.07 | 15.34 | 16.59 | 0.200 | |
| stopband, 6 to 30 MHz (dB) | slow_hot | 16.06 | 15.44 | 16.47 | 0.172 | |
| transimpedance at 100 kHz (dBohm) | typical | 59.99 | 59.86 | 60.19 | 0.071 | |

At slow_hot every sample holds the 20 dB limit, and the nominal less three sigma is 20.2 dB. The
spread is a quarter of what the first cut showed (sigma 0.9 dB at typical), where the notch sat
on a steep flank near 6 MHz. The margin over the limit is still only 0.8 dB at slow_hot (the
design notes, Filter network, give the trade with the outer loop's gain margin), so a further
three sigma leaves little room. Thirty samples estimate sigma to within about 13%.

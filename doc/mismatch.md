# Mismatch of the 6 MHz rejection

The notch that sets the 6 MHz rejection comes from the balance between the CF current and the
current that the V-I differentiator returns to each virtual ground. Mismatch reaches it through
the mirror ratio N, the two C_M arrays, the biquad's network and the amplifiers' offsets. The
differentiator's mirrors are drawn as interleaved common-centroid rows and its C_M units in an
A B B A array, and the filter's benches simulate its extracted netlist, where every finger of a
mirror draws its own mismatch.

`make mismatch` runs the ac bench with 30 fixed-seed samples (seed 2026) of the kit's mismatch
models at typical and at slow_hot, the corner where rejection is lowest. The figures below are
from that run at commit b150cca (build/mismatch/ac.log and the samples' ac records), with the
differentiator extracted. The nominal column is the same run's ac bench without mismatch, and
three sigma is taken about the samples' mean.

| Figure | Corner | Nominal | Mean | Least sample | Greatest sample | Sigma | Mean less 3 sigma |
|---|---|---|---|---|---|---|---|
| rejection at 6 MHz (dB) | typical | 21.79 | 21.81 | 21.54 | 22.05 | 0.147 | 21.37 |
| rejection at 6 MHz (dB) | slow_hot | 21.07 | 21.09 | 20.85 | 21.27 | 0.112 | 20.75 |
| -3 dB bandwidth (MHz) | typical | 2.03 | 2.02 | 2.00 | 2.05 | 0.015 | |
| -3 dB bandwidth (MHz) | slow_hot | 1.57 | 1.57 | 1.55 | 1.59 | 0.013 | |
| stopband, 6 to 30 MHz (dB) | typical | 17.56 | 17.60 | 17.24 | 17.94 | 0.157 | |
| stopband, 6 to 30 MHz (dB) | slow_hot | 17.53 | 17.56 | 17.32 | 17.82 | 0.123 | |
| transimpedance at 100 kHz (dBohm) | typical | 59.99 | 60.00 | 59.91 | 60.11 | 0.048 | |

Every sample holds the 20 dB limit, the least with 0.85 dB to spare at slow_hot, and the mean
less three sigma there is 20.75 dB. The spread is smaller than before the repair for large
signals (sigma 0.155 dB at slow_hot at 57e3627), and the nominal is 0.05 dB lower (21.12 dB
there). With the circuit of 72b3bb8, before the PTAT line gave the outer loop room for Rcx of
150 ohm and the feedback amplifier's 7.5 pF, the same run gave 20.42 dB nominal and 19.99 dB for
the mean less three sigma at slow_hot (design notes, Wire loads and the loops recentred). Thirty
samples estimate sigma to within about 13%.

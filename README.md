# CITRA

CITRA is the hard baseband macro of a duty-cycled 2.4 GHz receiver on SKY130 at 1.8 V. It takes
the differential current of a passive mixer and turns it into a differential voltage at
60 dBohm (500 ohm per side) in a 2 MHz channel. The filter is a first-order RF || CF
transimpedance stage whose feedback also holds an active path, a biquad around a feedback
amplifier driving a V-I differentiator. Together they give a third-order inverse Chebyshev
response that rejects a 6 MHz blocker. A SystemVerilog sequencer brings the macro out of
power-down. Two rows are missed by the circuit: the -3 dB bandwidth at slow_hot and fast_cold
(1.55 and 2.67 MHz against 1.6 to 2.6 MHz, out of reach of the kit's RC spread without trim),
and the project's 6 dB gain-margin row at fast_hot (5.6 dB). The rows of the Verilog-A model and
of the sequencer's bench, reset test and flow are open because those parts are not built yet.
signoff/pending lists each open item with its reason, with three design items beside the rows:
the 1 dB of rejection margin (0.8 dB at slow_hot), the boost loop's 50 degrees (47.7 at
slow_cold) and the boost loop's ringing under a blocker-level drive.

```
            +---------------------- RF 500 ohm || CF 182 pF -----------------------+
            |                                                                      |
 inp/inn ---+--> [ main amplifier ] --+------------------------------------------> outp/outn
            |    two-stage, class AB  |
            |    output, PMOS input   +--> [ biquad: feedback amplifier,          ]
            |                              [ Rx || (Cx + Rcx) in, T network || C2 ]
            |                                            |
            |                                         R_iso
            |                                            |
            +<-- 2 x i --- [ V-I differentiator: C_M into a gain-boosted mirror ] <+

 iref --> [ bias, power-down switches, VOCM = vdd/4 ]     clk, rst_n, pd --> [ sequencer ] --> ready
                  ^ bias_en, cm_rst, clamp <------------------------------------+
```

## Results

The table is spec/table.md of `signoff run signoff/citra.toml` in the CI run of commit be51312
(`.ci/run` on a clean clone, SIGNOFF OPEN). Every figure comes from the schematic: no block is
drawn yet, so rows that name the extracted core are held to the schematic for now. The worst
corner is named in each row, and the open rows stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the differential transimpedance, core extracted | at least 1.6, at most 2.6 | 2.6987 | MHz | fast_cold | 1.5435 | 2.6987 | missed on the schematic |
| transimpedance at 100 kHz over that at 6 MHz, core extracted | at least 20 | 17.875 | dB | slow_hot | 17.875 | 30.16 | missed on the schematic |
| rejection at 6 MHz, stretch goal | at least 26 | 23.524 | dB | typical | 23.524 | 23.524 | missed on the schematic (stretch) |
| largest differential input impedance from 1 kHz to 6 MHz, stretch goal | at most 40 | 62.438 | ohm | slow_hot | 44.348 | 62.438 | missed on the schematic (stretch) |
| change of a 10 uA 500 kHz tone's output with a 300 uA-peak 6 MHz blocker beside it | at most 1 | 0.095065 | dB | fast_hot | 0.013338 | 0.095065 | met on the schematic |
| input-referred differential current noise at 1 MHz, from .noise | at most 10 | 7.4274 | pA/rtHz | slow_hot | 7.1122 | 7.4274 | met on the schematic |
| differential transimpedance of a 500 kHz tone after wake-up, whole circuit with its sequencer | at least 59.5, at most 60.5 | 59.728 | dBohm | typical | 59.728 | 59.728 | met on the schematic |
| differential transimpedance of a 500 kHz tone after wake-up, at every corner | at least 57.5, at most 62.5 | 58.35 | dBohm | fast_cold | 58.35 | 60.849 | met on the schematic |
| power-down release to ready | at most 3 | 2.3136 | us | slow_cold | 2.3131 | 2.3136 | met on the schematic |
| output common mode at ready, distance from its final value | at most 10 | 0.052735 | mV | slow_hot | 0.0003806 | 0.052735 | met on the schematic |
| supply current in power-down with the 32 MHz clock running, sequencer as transistors, from a transient | at most 5 | 0.61293 | uA | fast_hot | 0.19658 | 0.61293 | met on the schematic |
| supply power while filtering the tone | at most 17 | 11.055 | mW | typical | 11.055 | 11.055 | met on the schematic |
| phase margin of the main amplifier's differential loop in the whole filter | at least 45 | 66.989 | deg | fast_cold | 66.989 | 84.295 | met on the schematic |
| phase margin of the feedback amplifier in the biquad and of the loop through the V-I differentiator, the worse of the two | at least 45 | 50.859 | deg | slow_cold | 50.859 | 52.463 | met on the schematic |
| phase margin of the main amplifier's common-mode loop | at least 45 | 54.392 | deg | fast_hot | 54.392 | 68.024 | met on the schematic |
| phase margin of the feedback amplifier's common-mode loop | at least 45 | 53.986 | deg | fast_hot | 53.986 | 65.122 | met on the schematic |
| phase margin of the V-I differentiator's gain-boost loop | at least 45 | 45.969 | deg | fast_cold | 45.969 | 55.056 | met on the schematic |
| largest error of a bias branch current 2 us after a 1 us supply ramp, against its settled value | at most 5 | 0.042235 | pct | slow_cold | 5.6676e-05 | 0.042235 | met on the schematic |
| differential output offset with no input, no trim, fixed-seed mismatch | at least -20, at most 20 | -3.1317 | mV | typical, 3sigma of 30 samples | -3.1317 | 2.9566 | met on the schematic |
| 6 MHz rejection of the Verilog-A model against the transistors at the same corner | at most 1.5 |  | dB |  |  |  | not measured |
| failed checks of the sequencer's self-checking bench | at most 0 |  |  |  |  |  | not measured |
| output bits unknown after reset, in Icarus Verilog | at most 0 |  |  |  |  |  | not measured |
| violations after routing in the stock OpenROAD flow on sky130_fd_sc_hd | at most 0 |  |  |  |  |  | not measured |
| worst setup slack at the slow and fast Liberty corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast Liberty corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |

## Use

Install the Python packages once with `python3 -m pip install -r requirements.txt`. The tools
below must be on the PATH.

| Command | What it does |
|---|---|
| `make build` | the sequencer's views, the differentiator's layout and its extracted netlist, and the stb bench's loop copies |
| `make check` | the test command: pytest on the measurements, `signoff run` on every configuration in signoff/, then the open items in signoff/pending |
| `make typical` | the whole macro at typical: power-down, wake-up and a 500 kHz tone |
| `make mismatch` | 30 fixed-seed mismatch samples of the ac bench at typical and slow_hot (doc/mismatch.md) |
| `make crossings` | the block benches and the ac and stb benches at the corner crossings of design/crossings.toml (doc/crossings.md) |
| `make layout-png` | the picture of the differentiator's layout in doc/ |

`make check` is what CI runs (`.ci/run`, which installs the Python packages first). It takes
about @CITIME@ minutes on 8 cores. The verdict is the last line of `signoff run`, and the
pending list is printed after it. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason. The results table of the
filter is written to build/signoff/citra/spec/table.md.

The benches run at five corners (signoff/corners.limits.toml). Slow corners pair ss devices with
high poly resistance and high MIM capacitance, fast corners pair ff devices with low ones.

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| typical | tt | 1.8 V | 27 C | nominal |
| slow_hot | ss | 1.62 V | 85 C | high |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_cold | ff | 1.98 V | -40 C | low |
| fast_hot | ff | 1.98 V | 85 C | low |

One bench at one corner is rerun with `signoff sim signoff/citra.toml BENCH --corner CORNER`
(add `--schematic` to simulate the differentiator's schematic instead of its extracted
netlist). The system bench wakes two copies of the macro from one sequencer. The next stage's
bias node of the _low copy starts at 0 V and that of the _high copy at vdd, so their figures
show the output common mode pulled from either rail before ready.

Tools: ngspice 45 with XSPICE and its vlnggen script, Verilator, Icarus Verilog, Yosys, Magic
with the SKY130 PDK under $PDK_ROOT, Tcl, Python 3 with NumPy and pytest, and `signoff`, the
sign-off command installed on these machines, which the project needs for the extraction in
`make build` and for `make check`. KLayout's Python is needed only for the layout picture and scipy only for
design/synthesis.py.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | mixer current, virtual ground at VOCM = vdd/4 |
| outp, outn | output | differential voltage, common mode at VOCM |
| iref | input | 10 uA reference current, opened in power-down |
| clk | input | 32 MHz wake-up clock |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, high |
| ready | output | high once the filter has settled after power-down |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: citra_bias, citra_ota_main, citra_ota_fb, citra_vi_diff (the leaves that signoff lists), citra_biquad, citra_tia with citra_isolation, and citra_interface (levels above) |
| layout/ | the differentiator's Magic script and the script of its picture |
| rtl/, syn/, mk/ | the sequencer, its d_cosim shell, its Yosys synthesis and the writer of its kit-cell netlist |
| benches/ | ngspice decks: ac, blocker, noise, system, idle, stb, startup, offset, and block benches in benches/blocks/ |
| measure/ | the Python measurements run after each deck; tests/ holds their tests, and tests/faults/ the planted faults |
| design/ | the ideal synthesis of the feedback network, the network tuner and its loop deck, the kit's RC spread and the corner crossings |
| doc/ | design review, design notes, mismatch and crossings records, the layout picture, and in doc/op/ the operating points at slow_cold, written by `make op-listings` from the block benches |
| signoff/ | the sign-off configurations of the filter and the differentiator, the locked limits and the open items |

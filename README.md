# CITRA

CITRA is the hard baseband macro of a duty-cycled 2.4 GHz receiver on SKY130 at 1.8 V. It takes
the differential current of a passive mixer and turns it into a differential voltage at
60 dBohm (500 ohm per side) in a 2 MHz channel. The filter is a first-order RF || CF
transimpedance stage whose feedback also holds an active path, a biquad around a feedback
amplifier driving a V-I differentiator. Together they give a third-order inverse Chebyshev
response that rejects a 6 MHz blocker on the rebound above its notch. A SystemVerilog sequencer
brings the macro out of power-down. The differentiator's gain-boost loop carries a lag on its
fast node and takes its bias from a PTAT line, so the filter stays quiet above 50 MHz after the
reset release, during a 300 uA-peak 6 MHz blocker burst and after it (the burst rows). In the CI
run of a6d73a2, with the differentiator extracted, the circuit misses one row, the -3 dB
bandwidth at slow_hot and fast_cold (1.57 and 2.71 MHz against 1.6 to 2.6 MHz), which the kit's
RC spread puts out of reach without trim. It also misses two stretch rows: the 26 dB rejection
at 6 MHz at typical and the project's 20 dB stopband from 6 to 30 MHz. Every other row is met,
among them the burst rows, the Verilog-A model's agreement with the transistors (0.25 dB at
worst against 1.5 dB) and the sequencer's bench, reset test and routed timing.

signoff/pending lists each open item with its reason, with design items beside the rows: the
biquad's own-loop margin (47.7 degrees at fast_hot against the 48 aimed at) and the outer
loop's gain margin at one corner crossing (5.96 dB), the boost loop's ringing at 1.3 times the
blocker and while the bias comes up before the reset is released, the undrawn amplifiers'
wire-load estimate, the feedback amplifier's block bench, and the amplifier benches' long
transients at slow_cold. The datasheet is doc/datasheet.md.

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
                           [ and a lag on the boost loop's fast node            ]

 iref --> [ bias, PTAT line, power-down, VOCM = vdd/4 ]   clk, rst_n, pd --> [ sequencer ] --> ready
                  ^ bias_en, cm_rst, clamp <------------------------------------+
```

## Results

The table is spec/table.md of `signoff run signoff/citra.toml` in the CI run of commit a6d73a2
(`.ci/run` on a clean clone with an empty HOME, SIGNOFF OPEN with only the bandwidth row open,
and 4 of 4 planted faults caught), with a last column added here that names each figure's
source. Every filter bench simulates the differentiator's extracted netlist with the other analog
cells from their schematics and their estimated wire loads, which signoff reports as "on the
schematic". The power-down row also simulates the sequencer's kit cells, from their schematic
netlists with no wiring capacitance. The running clock charges that wiring in power-down, so a
drawn sequencer draws more than the row's figure. The worst corner is named in each row, and the
open rows stand in signoff/pending with their reasons. The differentiator's own row
(signoff/vi_diff.toml, the transadmittance error at 6 MHz on its extracted netlist) is met in the
same run, at 2.7 to 8.9% against 10% with the worst at slow_hot, and that configuration ends
SIGNOFF PASS with Magic and KLayout DRC, LVS and its planted layout fault. The drawn cell covers
104,280 um2 (doc/citra_vi_diff.png). The same burst rows on the schematics, with the
differentiator's schematic and its estimated wire loads, are in doc/burst_schematic.md.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Simulated from |
|---|---|---|---|---|---|---|---| --- |
| -3 dB bandwidth of the differential transimpedance, core extracted | at least 1.6, at most 2.6 | 2.7062 | MHz | fast_cold | 1.5691 | 2.7062 | missed on the schematic | whole filter, differentiator extracted, other cells schematic |
| transimpedance at 100 kHz over that at 6 MHz, core extracted | at least 20 | 21.074 | dB | slow_hot | 21.074 | 26.754 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| rejection at 6 MHz, stretch goal | at least 26 | 21.788 | dB | typical | 21.788 | 21.788 | missed on the schematic (stretch) | whole filter, differentiator extracted, other cells schematic |
| largest differential input impedance from 1 kHz to 6 MHz, stretch goal | at most 40 | 9.2878 | ohm | slow_hot | 6.4125 | 9.2878 | met on the schematic (stretch) | whole filter, differentiator extracted, other cells schematic |
| change of a 10 uA 500 kHz tone's output with a 300 uA-peak 6 MHz blocker beside it | at most 1 | 0.016066 | dB | slow_cold | 0.0042982 | 0.016066 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| input-referred differential current noise at 1 MHz, from .noise | at most 10 | 8.8595 | pA/rtHz | slow_hot | 7.998 | 8.8595 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| differential transimpedance of a 500 kHz tone after wake-up, whole circuit with its sequencer | at least 59.5, at most 60.5 | 59.849 | dBohm | typical | 59.849 | 59.849 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| differential transimpedance of a 500 kHz tone after wake-up, at every corner | at least 57.5, at most 62.5 | 58.419 | dBohm | fast_cold | 58.419 | 61.049 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| power-down release to ready | at most 3 | 2.3136 | us | slow_cold | 2.3131 | 2.3136 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| output common mode at ready, distance from its final value | at most 10 | 0.10981 | mV | slow_hot | 0.001068 | 0.10981 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| supply current in power-down with the 32 MHz clock running, sequencer as transistors, from a transient | at most 5 | 0.66806 | uA | fast_hot | 0.20515 | 0.66806 | met on the schematic | whole filter, differentiator extracted, other cells schematic, sequencer's kit cells from their schematic netlists with no wiring |
| supply power while filtering the tone | at most 17 | 16.097 | mW | typical | 16.097 | 16.097 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| phase margin of the main amplifier's differential loop in the whole filter | at least 45 | 49.101 | deg | fast_cold | 49.101 | 64.016 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| phase margin of the feedback amplifier in the biquad and of the loop through the V-I differentiator, the worse of the two | at least 45 | 47.709 | deg | fast_hot | 47.709 | 49.375 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| phase margin of the main amplifier's common-mode loop | at least 45 | 49.615 | deg | slow_cold | 49.615 | 58.782 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| phase margin of the feedback amplifier's common-mode loop | at least 45 | 68.694 | deg | fast_hot | 68.694 | 72.976 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| phase margin of the V-I differentiator's gain-boost loop | at least 45 | 50.069 | deg | fast_cold | 50.069 | 66.044 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| largest error of a bias branch current 2 us after a 1 us supply ramp, against its settled value | at most 5 | 0.51357 | pct | slow_hot | 0.19578 | 0.51357 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| differential output offset with no input, no trim, fixed-seed mismatch | at least -20, at most 20 | -3.867 | mV | typical, 3sigma of 30 samples | -3.867 | 2.8687 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| 6 MHz rejection of the Verilog-A model against the transistors at the same corner | at most 1.5 | 0.24604 | dB | fast_cold | 8.8261e-05 | 0.24604 | met on the schematic | Verilog-A model against the whole filter (differentiator extracted), parameters from the blocks at the corner |
| failed checks of the sequencer's self-checking bench | at most 0 | 0 |  | typical | 0 | 0 | met | sequencer RTL in Icarus Verilog around a model of the analog top |
| output bits unknown after reset, in Icarus Verilog | at most 0 | 0 |  | typical | 0 | 0 | met | sequencer RTL in Icarus Verilog, four-state |
| violations after routing in the stock OpenROAD flow on sky130_fd_sc_hd | at most 0 | 0 |  | typical | 0 | 0 | met | sequencer routed in the stock OpenROAD flow, timed in OpenSTA |
| worst setup slack at the slow and fast Liberty corners with 5% derate | at least 0 | 14.87 | ns | typical | 14.87 | 14.87 | met | sequencer routed in the stock OpenROAD flow, timed in OpenSTA |
| worst hold slack at the slow and fast Liberty corners with 5% derate | at least 0 | 0.149 | ns | typical | 0.149 | 0.149 | met | sequencer routed in the stock OpenROAD flow, timed in OpenSTA |
| least attenuation against 100 kHz anywhere from 6 to 30 MHz, a stretch row of the project | at least 20 | 15.982 | dB | fast_hot | 15.982 | 18.924 | missed on the schematic (stretch) | whole filter, differentiator extracted, other cells schematic |
| gain margin of the worst of the filter's six loops, a row of the project | at least 6 | 6.7183 | dB | fast_hot | 6.7183 | 8.0564 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| peak-to-peak differential output above 50 MHz from 0.7 to 0.95 us, after the common-mode reset and the clamp are released, a row of the project | at most 1 | 0.030003 | mV | slow_hot | 0.023649 | 0.030003 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| peak-to-peak output common mode above 50 MHz from 0.7 to 0.95 us, after the common-mode reset and the clamp are released, a row of the project | at most 1 | 0.013609 | mV | slow_cold | 0.00055302 | 0.013609 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| peak-to-peak differential output above 50 MHz from 1.05 to 1.95 us, during a 300 uA-peak 6 MHz blocker burst, a row of the project | at most 5 | 0.69168 | mV | slow_cold | 0.31512 | 0.69168 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| peak-to-peak output common mode above 50 MHz from 1.05 to 1.95 us, during a 300 uA-peak 6 MHz blocker burst, a row of the project | at most 5 | 0.33435 | mV | slow_hot | 0.11909 | 0.33435 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| peak-to-peak differential output above 50 MHz from 2.1 to 2.5 us, after the blocker burst ends at 2 us, a row of the project | at most 1 | 0.012014 | mV | fast_hot | 0.0050158 | 0.012014 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| peak-to-peak output common mode above 50 MHz from 2.1 to 2.5 us, after the blocker burst ends at 2 us, a row of the project | at most 1 | 0.0012385 | mV | fast_cold | 0.00085486 | 0.0012385 | met on the schematic | whole filter, differentiator extracted, other cells schematic |
| change of the mean supply current from 0.8 to 1 us, before the blocker burst, to 2.4 to 2.6 us, after it, a row of the project | at most 1 | 0.36189 | pct | slow_hot | 0.2443 | 0.36189 | met on the schematic | whole filter, differentiator extracted, other cells schematic |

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
| `make burst-schematic` | the burst bench at the five corners with every cell from its schematic and estimated wire loads (doc/burst_schematic.md) |
| `make layout-png` | the picture of the differentiator's layout in doc/ |
| `make seq-sim` | the sequencer's self-checking bench and reset test in Icarus Verilog, as the seqsim bench runs them |
| `make seq-flow` | the sequencer through the stock OpenROAD flow, timed at the slow and fast Liberty corners, as the seqflow bench runs it |
| `make spectra` | the two-tone spectra of the Verilog-A model at the five corners, each with the parameters that the model bench takes at that corner (doc/citra_model_spectra.png) |
| `make datasheet-plots` | the datasheet's curves from the records of a run (RUN=build/signoff/citra by default) |

`make check` is what CI runs (`.ci/run`, which installs the Python packages first). It took 7.2
minutes on 8 cores in the CI run of a6d73a2: 304 s for the filter's rows, 64 s for its planted
faults and about a minute for the differentiator's configuration, which runs only the
small-signal part of its block bench. The design notes (Benches and measurement, Run times)
give each bench's time at each corner.
In that run the model bench took about 0.9 minutes over the five corners, seqsim about a second
and seqflow about 0.7 minutes. `make typical` takes about 1.6 minutes on one core once
`make build` has been run (1 min 38 s on 9f48ca4). The verdict is the last line of `signoff run`, and
the pending list is printed after it. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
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
netlist). BENCH is a filter bench (ac, blocker, burst, noise, system, idle, stb, startup,
offset), a block bench (bias_block, amp_main, amp_feedback, differentiator, seq_cosim,
seq_cells), the sequencer's seqsim or seqflow, which run once at no SPICE corner, or model.

Every filter bench loads each output with 1 pF to ground and 10 kohm of poly resistor
(res_high_po) to the next stage's bias node, which is held at 0.7 V. The system bench wakes two
copies of the macro from one sequencer. The bias node of the _low copy starts at 0 V and that of
the _high copy at vdd, and both ramp to 0.7 V after release, so their figures show the output
common mode pulled from either rail before ready.

Tools: ngspice 45 with XSPICE and its vlnggen script, Verilator, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, OpenVAF, Magic with the SKY130 PDK under
$PDK_ROOT, Tcl, Python 3 with NumPy, matplotlib and pytest, and `signoff`, the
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
| rst_n | input | asynchronous reset, active low. The sequencer has no power-on reset. Hold pd high or rst_n low while the supply rises. |
| pd | input | power-down, high. Hold pd high, or rst_n low, while the supply rises. |
| ready | output | high once the filter has settled after power-down |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: citra_bias, citra_ota_main, citra_ota_fb, citra_vi_diff (the leaves that signoff lists), citra_biquad, citra_tia with citra_isolation, and citra_interface (levels above) |
| layout/ | the differentiator's Magic script and the script of its picture |
| rtl/, syn/, mk/ | the sequencer, its d_cosim shell, its Yosys synthesis and the writer of its kit-cell netlist |
| flow/ | the sequencer's configuration, constraints and scripts for the stock OpenROAD flow |
| model/ | the Verilog-A model of the active blocks (OpenVAF), the model filter's netlist and the block decks that the model bench fits its parameters from |
| benches/ | ngspice decks: ac, blocker, burst, noise, system, idle, stb, startup, offset, and block benches in benches/blocks/; the sequencer's SystemVerilog bench and its model of the analog top in benches/seq/ |
| measure/ | the Python measurements run after each deck; tests/ holds their tests, and tests/faults/ the planted faults |
| design/ | the ideal synthesis of the feedback network, the network tuner and its loop deck, the kit's RC spread, the corner crossings and the wire-load estimate (wire_loads.py) |
| doc/ | the datasheet and its curves (doc/plots.py), design review, design notes, mismatch and crossings records, the layout picture, and in doc/op/ the operating points at slow_cold, written by `make op-listings` from the block benches |
| signoff/ | the sign-off configurations of the filter and the differentiator, the locked limits and the open items |

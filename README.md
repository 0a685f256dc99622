# CITRA

CITRA is the hard baseband macro of a duty-cycled 2.4 GHz receiver on SKY130 at 1.8 V. It takes
the differential current of a passive mixer and turns it into a differential voltage at
60 dBohm (500 ohm per side) in a 2 MHz channel. The filter is a first-order RF || CF
transimpedance stage whose feedback also holds an active path, a biquad around a feedback
amplifier driving a V-I differentiator. Together they give a third-order inverse Chebyshev
response that rejects a 6 MHz blocker. A SystemVerilog sequencer brings the macro out of
power-down.

```
            +---------------------- RF 500 ohm || CF 132 pF -----------------------+
            |                                                                      |
 inp/inn ---+--> [ main amplifier ] --+------------------------------------------> outp/outn
            |    two-stage Miller,    |
            |    PMOS input, CMFB     +--> [ biquad: feedback amplifier,        ]
            |                              [ Rx || Cx in, T network || C2 back  ]
            |                                            |
            +<-- 2 x i --- [ V-I differentiator: C_M into a gain-boosted mirror ] <+

 iref --> [ bias, power-down switches, VOCM = vdd/4 ]     clk, rst_n, pd --> [ sequencer ] --> ready
                  ^ bias_en, cm_rst, clamp <------------------------------------+
```

## Results

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make typical` | builds the sequencer views and runs the whole macro at typical: power-down, wake-up and a 500 kHz tone |
| `make check` | the test command: pytest on the measurements, `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

`make check` is what CI runs (`.ci/run`, which installs the Python packages first). Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending with its reason.

Tools: ngspice 45 with XSPICE and its vlnggen script, Verilator, Icarus Verilog, Yosys, Tcl,
Python 3 with NumPy and pytest, the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off
command installed on these machines. scipy is needed only for design/synthesis.py.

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
| cells/ | one SPICE subcircuit a block: citra_bias, citra_ota_main, citra_ota_fb, citra_vi_diff (the leaves that signoff lists), citra_biquad, citra_tia and citra_interface (levels above) |
| rtl/, syn/, mk/ | the sequencer, its d_cosim shell, its Yosys synthesis and the writer of its kit-cell netlist |
| benches/ | ngspice decks: ac, blocker, noise, system, idle, stb, startup, offset, and block benches in benches/blocks/ |
| measure/ | the Python measurements run after each deck; tests/ holds their tests |
| design/ | the ideal synthesis of the feedback network |
| doc/ | design review, design notes, operating points at slow_cold |
| signoff/ | the sign-off configuration, the locked limits and the open items |

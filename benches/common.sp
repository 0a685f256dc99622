* BENCH REFERENCE
* A PMOS mirror on its own supply sources 10 uA into iref. When the macro opens its reference
* switch, the output device falls into triode and its current collapses onto this supply.
.subckt bench_reference iref
Vsupply supply 0 {vdd}
Iset gate 0 10u
XMdiode gate gate supply supply sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMout iref gate supply supply sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends bench_reference

* NEXT STAGE
* 1 pF and 10 kohm of poly to the next stage's bias node.
.subckt bench_load out bias
XRload out bias 0 sky130_fd_pr__res_high_po w=1 l=29.85
Cload out 0 1p
.ends bench_load

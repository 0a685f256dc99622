CITRA differential output offset, no input
.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice

Vdd vdd 0 {vdd}
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref vdd 0 0 citra_tia
Rsource inp inn 1Meg
Vnext next 0 0.7
Xloadp outp next bench_load
Xloadn outn next bench_load

.control
op
let offset = 1000 * (v(outp) - v(outn))
let common = 1000 * (v(outp) + v(outn)) / 2
echo "offset_mv = $&offset"
echo "output_cm_mv = $&common"
.endc
.end

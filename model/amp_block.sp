* @CELL@ at the corner: open circuit, output impedance and the filter's load

.options klu=0
.param vcm=@VOCM@ ib=@IBIAS@

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vnext next 0 0.7

* OPEN CIRCUIT
* DC feedback through 1 MH, AC drive through 1 F; nothing on the outputs
XO vdd 0 oinp oinn oop oon vcm iboo vdd 0 @CELL@
Iboo iboo 0 {ib}
Lop oop oinn 1Meg
Lon oon oinp 1Meg
Cop oinp odp 1
Con oinn odn 1
Vodp odp vcm dc 0 ac 0.5
Vodn odn vcm dc 0 ac -0.5

* OUTPUT IMPEDANCE
* the same, with the inputs at AC ground and a differential test current into the outputs
XZ vdd 0 zinp zinn zop zon vcm ibz vdd 0 @CELL@
Ibz ibz 0 {ib}
Lzp zop zinn 1Meg
Lzn zon zinp 1Meg
Czp zinp vcm 1
Czn zinn vcm 1
Izp 0 zop dc 0 ac 0.5
Izn 0 zon dc 0 ac -0.5

* FILTER'S LOAD
XF vdd 0 finp finn fop fon vcm ibf vdd 0 @CELL@
Ibf ibf 0 {ib}
Lfp fop finn 1Meg
Lfn fon finp 1Meg
Cfp finp fdp 1
Cfn finn fdn 1
Vfdp fdp vcm dc 0 ac 0.5
Vfdn fdn vcm dc 0 ac -0.5
@LOAD@

.control
set wr_singlescale
set wr_vecnames
op
let cm_out = (v(oop) + v(oon))/2
echo "op_cm_v = $&cm_out"
ac dec 40 10 1g
let aopen = v(oop) - v(oon)
let aload = v(fop) - v(fon)
let zout = v(zop) - v(zon)
let iin = -i(vodp)
let vin_p = v(oinp)
wrdata @NAME@_ac.txt real(aopen) imag(aopen) real(aload) imag(aload) real(zout) imag(zout) real(iin) imag(iin) real(vin_p) imag(vin_p)
.endc
.end

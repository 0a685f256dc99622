.include common.sp
.include ../cells/citra_biquad.spice
.include ../cells/citra_tia.spice
.include ../build/stb/citra_vi_diff_boost.spice
.include ../build/stb/citra_ota_main_cm.spice
.include ../build/stb/citra_ota_fb_cm.spice

* The filter of citra_tia, built here from the same blocks with series probes at each break:
* the main amplifier's outputs, the feedback amplifier's outputs into its own network, and the
* biquad's outputs into the differentiator. The common-mode loops are broken at each
* amplifier's CM sense node, ahead of its error pair, and the gain-boost loop at the boost
* amplifier's output, in copies of the cells that make writes with that one net split.
Vdd vdd 0 {vdd}
Xref iref bench_reference
Xbias vdd 0 iref vdd vocm ib_main ib_fb ib_diff citra_bias

Xmain vdd 0 inp inn main_p main_n vocm ib_main vdd 0 cmm cmm_load citra_ota_main_cm
Vcmm cmm_load cmm dc 0 ac 0
Icmm 0 cmm_load dc 0 ac 0
Vmain_p outp main_p dc 0 ac 0
Vmain_n outn main_n dc 0 ac 0
Imain_p 0 outp dc 0 ac 0
Imain_n 0 outn dc 0 ac 0
Xnetwork vdd 0 inp inn outp outn 0 citra_tia_network

Xamp vdd 0 sump sumn biquad_n biquad_p vocm ib_fb vdd 0 cmf cmf_load citra_ota_fb_cm
Vcmf cmf_load cmf dc 0 ac 0
Icmf 0 cmf_load dc 0 ac 0
Vown_p own_p biquad_p dc 0 ac 0
Vown_n own_n biquad_n dc 0 ac 0
Iown_p 0 own_p dc 0 ac 0
Iown_n 0 own_n dc 0 ac 0
Xbiquad vss outn outp sump sumn own_p own_n citra_biquad_network
Vvss vss 0 0

Vouter_p outer_p biquad_p dc 0 ac 0
Vouter_n outer_n biquad_n dc 0 ac 0
Iouter_p 0 outer_p dc 0 ac 0
Iouter_n 0 outer_n dc 0 ac 0
Xiso 0 outer_p outer_n dinp dinn citra_isolation
Xdiff vdd 0 dinp dinn inp inn ib_diff vdd 0 boost boost_load citra_vi_diff_boost
Vboost boost_load boost dc 0 ac 0
Iboost 0 boost_load dc 0 ac 0
Cbiquad_p_wire biquad_p 0 100f
Cbiquad_n_wire biquad_n 0 100f

Rsource inp inn 1Meg
* 20 uA for 20 ns into one input, for the closed-loop kick after the sweeps
Ikick 0 inp dc 0 pulse(0 20u 100n 1n 1n 20n 10)
Vnext next 0 0.7
Xloadp outp next bench_load
Xloadn outn next bench_load

CITRA network tuning: the main, biquad and outer loops alone
.include ../benches/filter_loops.sp

.control
save v(outp) v(outn) v(main_p) v(main_n) v(own_p) v(own_n) v(outer_p) v(outer_n) v(biquad_p) v(biquad_n) i(vmain_p) i(vmain_n) i(vown_p) i(vown_n) i(vouter_p) i(vouter_n)
set wr_singlescale
set wr_vecnames

* voltage then current injection at each break, as the stb bench does
foreach probe main own outer
  alter @v{$probe}_p[acmag] = 0.5
  alter @v{$probe}_n[acmag] = 0.5
  alter @v{$probe}_n[acphase] = 180
  ac dec 40 1k 1G
  alter @v{$probe}_p[acmag] = 0
  alter @v{$probe}_n[acmag] = 0
  alter @i{$probe}_p[acmag] = 0.5
  alter @i{$probe}_n[acmag] = 0.5
  alter @i{$probe}_n[acphase] = 180
  ac dec 40 1k 1G
  alter @i{$probe}_p[acmag] = 0
  alter @i{$probe}_n[acmag] = 0
end

let main_va = ac1.v(main_p) - ac1.v(main_n)
let main_vb = ac1.v(outp) - ac1.v(outn)
let main_ia = ac2.i(vmain_p) - ac2.i(vmain_n)
let main_ib = 1 - main_ia
let own_va = ac3.v(biquad_p) - ac3.v(biquad_n)
let own_vb = ac3.v(own_p) - ac3.v(own_n)
let own_ia = ac4.i(vown_p) - ac4.i(vown_n)
let own_ib = 1 - own_ia
let outer_va = ac5.v(biquad_p) - ac5.v(biquad_n)
let outer_vb = ac5.v(outer_p) - ac5.v(outer_n)
let outer_ia = ac6.i(vouter_p) - ac6.i(vouter_n)
let outer_ib = 1 - outer_ia
wrdata tune_loops.txt real(main_va) imag(main_va) real(main_vb) imag(main_vb) real(main_ia) imag(main_ia) real(main_ib) imag(main_ib) real(own_va) imag(own_va) real(own_vb) imag(own_vb) real(own_ia) imag(own_ia) real(own_ib) imag(own_ib) real(outer_va) imag(outer_va) real(outer_vb) imag(outer_vb) real(outer_ia) imag(outer_ia) real(outer_ib) imag(outer_ib)
.endc
.end

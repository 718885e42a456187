digqpre enc_cdet: ENC against the detector capacitance, 0.5 .. 2 pF, no leakage
* The noise bench's method at each capacitance (not a row: the datasheet's
* curve, make enc_cdet): .noise at out with the injection source as input,
* integrated from 100 Hz to 2 GHz, then the gain from a 5 fC transient;
* ENC = output noise rms / output per electron (post: benches/measure.py
* enc_cdet prints enc_0p5pf_e .. enc_2pf_e). The detector is altered
* between the runs: the deck sets no parameter cdet or ileak (the rows set
* those names in signoff's header).
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 2u 0 2.001u -0.1) ac 1
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
* every .noise first, with the default saves (a save list leaves .noise no
* data), then the transients with only src and out saved
compose cs values 0.5e-12 1e-12 1.5e-12 2e-12
let i = 0
while i < 4
  let cv = cs[i]
  alter cdet = $&cv
  let pf = 1e12*@cdet[capacitance]
  echo "cdet_pf_$&i = $&pf"
  noise v(out) vsrc dec 20 100 2g
  let vn = onoise_total
  echo "onoise_total_v_$&i = $&vn"
  let i = i + 1
end
set wr_singlescale
set wr_vecnames
save v(src) v(out)
let i = 0
while i < 4
  let cv = cs[i]
  alter cdet = $&cv
  tran 0.2n 3.2u 0 1n
  set tag = "$&i"
  wrdata enc_cdet_{$tag}.dat v(src) v(out)
  let i = i + 1
end
.endc
.end

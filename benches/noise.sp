digqpre noise: ENC at 1 pF, no leakage, by .noise at out
* Gain from a 5 fC transient; then .noise at out (input: the injection
* source), integrated from 100 Hz to 2 GHz: ENC = output noise rms / output
* per electron (post: benches/measure.py noise prints enc_e).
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
* .noise first, with the default saves, from the operating point; the
* generators' spectra (noise1, pts_per_summary 1) go to noise1.raw for the
* ENC share of each leaf (DR5)
noise v(out) vsrc dec 20 100 2g 1
setplot noise1
set filetype=ascii
write noise1.raw all
setplot noise2
let vn = onoise_total
echo "onoise_total_v = $&vn"
save v(src) v(out)
tran 0.2n 3.2u 0 1n
set wr_singlescale
set wr_vecnames
wrdata noise.dat v(src) v(out)
.endc
.end

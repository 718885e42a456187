digqpre tail: 20 fC at 50 nA leakage; undershoot of the output after the peak
* undershoot_pct = 100 max(0, max(out over [t_peak, t_peak + 5 us]) - baseline)
* / peak (DR8; post: benches/measure.py tail). Levels of the stages at their
* extremes are printed for the level table (DR2, DR6).
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 50n
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 2u 0 2.001u -0.4)
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
save v(vdd) v(src) v(out) v(xdut.pre) v(xdut.xsh.sha) v(xdut.sho)
tran 0.5n 7.5u 0 2n
let x = vecmax(v(xdut.pre))
echo "pre_max_v = $&x"
let x = 1000*(v(vdd)[0] - vecmax(v(xdut.pre)))
echo "pre_top_mv = $&x"
let x = vecmin(v(xdut.xsh.sha))
echo "sha_min_v = $&x"
let x = vecmin(v(out))
echo "out_min_v = $&x"
set wr_singlescale
set wr_vecnames
wrdata tail.dat v(src) v(out)
.endc
.end

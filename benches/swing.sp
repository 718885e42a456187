digqpre swing: 20 fC at 0 and at 100 nA leakage; change of the output peak (stretch)
* gain_shift_pct = 100 |peak(100 nA) - peak(0)| / peak(0) (post:
* benches/measure.py swing); the leakage source is altered between two runs.
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 2u 0 2.001u -0.4)
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
set wr_singlescale
set wr_vecnames
save v(src) v(out)
tran 0.5n 3.2u 0 2n
wrdata swing0.dat v(src) v(out)
alter ileak dc = 100n
tran 0.5n 3.2u 0 2n
wrdata swing100.dat v(src) v(out)
.endc
.end

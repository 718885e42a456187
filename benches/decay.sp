digqpre decay: pre after 5 fC with no leakage; feedback resistance from its fall
* rf_mohm = t(90% -> 10%) / (2.2 Cf) (post: benches/measure.py decay), with Cf
* = Q / (step of pre) from this run; the MIM element Cf is printed beside it (cf_ff),
* and va - in at the operating point (va_in_mv, va_in_abs_mv: the replica's error).
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 2u 0 2.001u -0.1)
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
op
let cf = 1e15*@c.xdut.xpre.xcf.c1[capacitance]
echo "cf_ff = $&cf"
let vain = 1e3*(v(xdut.va) - v(in))
let vainabs = abs(vain)
echo "va_in_mv = $&vain"
echo "va_in_abs_mv = $&vainabs"
save v(src) v(xdut.pre)
tran 1n 22u 0 10n
set wr_singlescale
set wr_vecnames
wrdata decay.dat v(src) v(xdut.pre)
.endc
.end

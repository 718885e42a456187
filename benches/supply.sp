digqpre supply: a 20 mV step of vdd, up and back, 10 ns edges (RV5)
* The design review of release 0.1, RV5. A 5 fC pulse at 2 us gives the gain
* of this run; vdd steps +20 mV at 6 us and back at 16 us. Figures (post:
* benches/measure.py supply): supply_dc_vv, the size of the DC shift of out
* over the shift of vdd, from two operating points at vdd -+ 20 mV (its sign
* in supply_dc_signed_vv); supply_fc, the in-band disturbance as input
* charge (fC, through the gain of the pulse): the largest change of out
* within any 200 ns (four peaking times, the length of one pulse measured
* against the baseline just before it) among windows from 200 ns before to
* 5 us after either edge.
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 dc {vdd} PWL(0 {vdd} 6u {vdd} 6.01u {vdd+0.02} 16u {vdd+0.02} 16.01u {vdd})
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 2u 0 2.001u -0.1)
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
set wr_singlescale
set wr_vecnames
op
let a = v(vdd) - 0.02
let b = v(vdd) + 0.02
set vnom = $&v(vdd)
set vlo = $&a
set vhi = $&b
alter vdd dc = $vlo
op
set outlo = $&v(out)
alter vdd dc = $vhi
op
let x = (v(out) - $outlo)/0.04
echo "supply_dc_signed_vv = $&x"
let x = abs(x)
echo "supply_dc_vv = $&x"
alter vdd dc = $vnom
save v(src) v(vdd) v(out)
tran 1n 26u 0 5n
wrdata supply.dat v(src) v(vdd) v(out)
.endc
.end

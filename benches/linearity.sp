digqpre linearity: 0, 2.5 .. 20 fC at {ileak}; INL of the output peak
* Eight charges, 2.5 fC apart, one every 4 us on the same run; the zero
* point is measured the same way before the first. inl_pct: largest residual
* from the least-squares line over 0..20 fC, of its full-scale span (post:
* benches/measure.py linearity). Leakage from the row's ileak (0 and 50 nA).
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 {ileak}
Cinj in inj 50f
Rsrc inj src 50
* steps of -50 mV per 2.5 fC, 1 ns edges at 4, 8, .. 32 us
Vsrc src 0 PWL(0 0 4u 0 4.001u -0.05 8u -0.05 8.001u -0.15 12u -0.15 12.001u -0.30
+ 16u -0.30 16.001u -0.50 20u -0.50 20.001u -0.75 24u -0.75 24.001u -1.05
+ 28u -1.05 28.001u -1.40 32u -1.40 32.001u -1.80)
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
save v(src) v(out)
tran 0.5n 33.2u 0 2n
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(src) v(out)
.endc
.end

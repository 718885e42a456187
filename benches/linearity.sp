digqpre linearity: 0, 1 .. 20 fC at {ileak}; INL of the output peak
* Twenty charges, 1 fC apart, one every 4 us on the same run; the zero
* point is measured the same way before the first. A dense, even grid, so
* that the fit does not weight the ends, where the residuals peak. inl_pct:
* largest residual from the least-squares line over 0..20 fC, of its
* full-scale span (post: benches/measure.py linearity). Leakage from the
* row's ileak (0 and 50 nA).
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 {ileak}
Cinj in inj 50f
Rsrc inj src 50
* steps of -20 mV x k for k fC (50 fF), 1 ns edges at 4, 8, .. 80 us
Vsrc src 0 PWL(0 0 4u 0 4.001u -0.02 8u -0.02 8.001u -0.06 12u -0.06 12.001u -0.12 16u -0.12
+ 16.001u -0.20 20u -0.20 20.001u -0.30 24u -0.30 24.001u -0.42 28u -0.42 28.001u -0.56
+ 32u -0.56 32.001u -0.72 36u -0.72 36.001u -0.90 40u -0.90 40.001u -1.10 44u -1.10
+ 44.001u -1.32 48u -1.32 48.001u -1.56 52u -1.56 52.001u -1.82 56u -1.82 56.001u -2.10
+ 60u -2.10 60.001u -2.40 64u -2.40 64.001u -2.72 68u -2.72 68.001u -3.06 72u -3.06
+ 72.001u -3.42 76u -3.42 76.001u -3.80 80u -3.80 80.001u -4.20)
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
save v(src) v(out)
tran 0.5n 81.2u 0 2n
set wr_singlescale
set wr_vecnames
wrdata linearity.dat v(src) v(out)
.endc
.end

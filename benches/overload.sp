digqpre overload: 5 to 200 fC, 10 us apart, then 5 fC 5 us after 200 fC (RV1)
* The design review of release 0.1, RV1: above full scale the output must not
* fold back. Charges 5, 10, 20, 40, 60, 100, 150, 200 fC at 2, 12, .. 72 us
* (each step of the 50 ohm source adds the next charge), then 5 fC at 77 us.
* Figures (post: benches/measure.py overload): peak_drop_pct, the largest
* fall of the output peak from one charge to the next larger one, in % of the
* smaller one's peak (0 when the peak never falls); recovery_err_pct, the
* 5 fC pulse 5 us after 200 fC against the first 5 fC pulse; each peak in mV;
* m3_vsg_max_v, the largest V_SG of M2 and M3 (pre - vg) in the record.
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
* cumulative steps down: 0.1, 0.2, 0.4, 0.8, 1.2, 2, 3, 4 V (5 .. 200 fC), then 0.1 V
Vsrc src 0 PWL(0 0 2u 0 2.001u -0.1 12u -0.1 12.001u -0.3 22u -0.3 22.001u -0.7
+ 32u -0.7 32.001u -1.5 42u -1.5 42.001u -2.7 52u -2.7 52.001u -4.7
+ 62u -4.7 62.001u -7.7 72u -7.7 72.001u -11.7 77u -11.7 77.001u -11.8)
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
save v(src) v(out) v(xdut.pre) v(xdut.vg)
tran 1n 82u 0 5n
let x = vecmax(v(xdut.pre) - v(xdut.vg))
echo "m3_vsg_max_v = $&x"
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(src) v(out)
.endc
.end

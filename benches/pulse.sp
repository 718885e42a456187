digqpre pulse: 5 fC into 1 pF, no leakage; output peak, gain and peaking time
* The whole channel from its top. Figures (post: benches/measure.py pulse):
* peak_mv, gain_mv_fc, tpeak_ns; the operating point of every stage is printed
* first (op_*), for the level table and DR3 of the design review (nets only,
* so that the bench runs on the extracted core too; the I2' sink and M2' of
* DR1 are judged by the margins bench).
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
* detector: 1 pF, no leakage
Cdet in 0 1p
Ileak in 0 0
* charge: ideal 50 fF fed by a 50 ohm source stepping down 100 mV in 1 ns (5 fC)
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 PWL(0 0 2u 0 2.001u -0.1)
* ADC sampling capacitor
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
op
let in_v = v(in)
let va_in_mv = 1000*(v(xdut.va) - v(in))
let shin_in_mv = 1000*(v(xdut.shin) - v(in))
echo "op_in_v = $&in_v"
let x = v(xdut.va)
echo "op_va_v = $&x"
let x = v(xdut.vg)
echo "op_vg_v = $&x"
let x = v(xdut.pre)
echo "op_pre_v = $&x"
let x = v(xdut.shin)
echo "op_shin_v = $&x"
let x = v(xdut.xsh.sha)
echo "op_sha_v = $&x"
let x = v(xdut.sho)
echo "op_sho_v = $&x"
let x = v(out)
echo "op_out_v = $&x"
echo "va_in_mv = $&va_in_mv"
echo "shin_in_mv = $&shin_in_mv"
* room above sha at rest (level table: sha <= vdd - 0.30 V, with 50 mV margin)
let x = 1000*(v(vdd) - v(xdut.xsh.sha))
echo "sha_top_mv = $&x"
save v(src) v(out)
tran 0.2n 3.2u 0 1n
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(src) v(out)
.endc
.end

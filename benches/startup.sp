digqpre startup: vdd ramps 0 to {vdd} in 1 us, reference current on
* settle_us: from the start of the ramp to the last time any stage (in, va,
* vg, pre, shin, sho, out) is more than 2 mV from its operating point at full
* supply (post: benches/measure.py startup); the record is 100 us long so that a slow
* stage still gives a figure (the limit is 20 us). The operating point comes from
* an op of the same circuit at full supply, written first.
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 dc {vdd} PWL(0 0 1u {vdd})
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 0
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
set wr_singlescale
set wr_vecnames
op
wrdata startup_op.dat v(in) v(xdut.va) v(xdut.vg) v(xdut.pre) v(xdut.shin) v(xdut.sho) v(out)
save v(vdd) v(in) v(xdut.va) v(xdut.vg) v(xdut.pre) v(xdut.shin) v(xdut.sho) v(out)
tran 5n 100u 0 20n uic
wrdata startup.dat v(vdd) v(in) v(xdut.va) v(xdut.vg) v(xdut.pre) v(xdut.shin) v(xdut.sho) v(out)
.endc
.end

digqpre idle: no signal; power of the whole channel from a transient
* power_mw = vdd * mean supply current over the last microsecond of a 2 us
* transient; the 10 uA reference is fed from the same supply and counted.
.include spice/digqpre.spice
Xdut in out iref vdd 0 digqpre
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Cdet in 0 1p
Ileak in 0 0
Cinj in inj 50f
Rsrc inj src 50
Vsrc src 0 0
XCadc out 0 cap_cmim w=25.8u l=25.8u
.control
save i(vdd) v(vdd)
tran 1n 2u 0 10n
meas tran iavg avg i(vdd) from=1u to=2u
let p = -1000*iavg*v(vdd)[0]
if p > 0
  echo "power_mw = $&p"
else
  echo "idle: supply current not drawn from vdd: no figure"
end
.endc
.end

fbcore core: pole-zero ratio of the drawn core, M3's current over k times M2's
* fbcore alone (its extraction in sign-off). in, shin and va sit at the input's
* level: the V_GS of the preamp's input finger at its current, made here by a
* diode-connected finger (sg13_lv_nmos w=2u l=0.4u at 10.6 uA, as M1's) at the
* corner's models and temperature, copied by ideal buffers. I2' = 0.26 uA is
* sunk at vg with the drains of M2' (vd) tied to it (diodes, the sink ideal; in
* the channel fbbias holds vd apart by a loop: the ratio of M3 to M2 does
* not depend on how vg is set); pre is swept from 5 to
* 200 mV above in. Zero-volt sources sense M2's drain current (at in) and M3's
* (at shin). Figures (post: benches/core.py): ratio_err_pct, the largest
* |I(M3) / (k I(M2)) - 1| over the sweep, in %. Every element but fbcore is a
* bench fixture.
Xdut in pre shin vg va vg 0 fbcore
Vdd vdd 0 {vdd}
* the input's level
Ifin vdd lvl 10.6u
XMfin lvl lvl 0 0 sg13_lv_nmos w=2u l=0.4u ng=1
Ein  in_s 0 lvl 0 1
Vsin in_s in 0
Esh  sh_s 0 lvl 0 1
Vssh sh_s shin 0
Eva  va 0 lvl 0 1
* I2' sunk at vg
Ivg  vg 0 0.26u
* pre = in + dv
Epre pre dv lvl 0 1
Vdv  dv 0 0.1
.control
dc Vdv 5m 200m 2.5m
set wr_singlescale
set wr_vecnames
wrdata core.dat v(dv) i(vsin) i(vssh) v(lvl) v(vg) v(va)
.endc
.end

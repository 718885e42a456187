digqpre shaper_q: Q of the shaper from its AC response (second review of the plan, case 3)
* A 1 A AC current into shin (the shaper's virtual ground, loaded by the
* channel's C1 and M3 as in operation) and sha's response, from 1 kHz to
* 1 GHz; the post (benches/measure.py shaper_q) fits
* H = A (1 + s tauz) / (1 + s tau0 / Q + (s tau0)^2) up to 5 MHz and prints
* shaper_q, tau0_ns, tauz_ns.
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
* bench probe: AC current into the shaper's input node
Iq 0 xdut.shin dc 0 ac 1
.control
save v(xdut.xsh.sha)
ac dec 40 1k 1g
let hre = real(v(xdut.xsh.sha))
let him = imag(v(xdut.xsh.sha))
set wr_singlescale
set wr_vecnames
wrdata shaper_q.dat hre him
.endc
.end

* bias: current reference distribution of the digqpre channel (IHP SG13G2, schematic)
* Ports:
*   iref    input: 10 uA pushed INTO this pin from vdd (reference source, outside);
*           pin sits at V_GS(MN0) + 10 uA * RC: 0.43 V ff_hot .. 0.54 V ss_cold
*   ib_pre, ib_fb, ib_sh, ib_buf
*           outputs: each SINKS 10 uA out of the pin (cascoded NMOS mirror drain);
*           the receiving block feeds it from vdd with its own PMOS diode (pin ~vdd-0.45 V);
*           accurate for pin voltages from 0.3 V up to vdd
*   vdd     supply 1.08..1.32 V (only a nominal pin: no device of bias draws from it)
*   vss     ground
* Current: no current of its own beyond the 10 uA reference (outputs 4 x 10 uA are the
* blocks' currents). No start-up circuit needed: a plain mirror has no zero-current
* state other than iref = 0 (outputs follow iref; iref = 0 gives zero outputs).
* Topology: low-voltage cascode mirror, cascode gate bias made by the reference current
* through RC (self-biased): V_DS(MN*) = V_GS(MN0) + 10uA*RC - V_GS(MC0) ~ 0.15 V, so all
* mirror devices see the same V_DS, and each output needs only ~0.25 V.
.subckt bias iref ib_pre ib_fb ib_sh ib_buf vdd vss
* cascode gate (na = iref) to mirror gate (nb): 15 kOhm rppd (58 squares, w=1u) sets
* the 0.15 V of headroom shift; tracks with the reference current
XRC iref nb vss rppd w=1u l=58u
* reference cascode: wide, L=1u, weak/moderate inversion so that its V_DSsat is ~0.1 V
XMC0 nb   iref nc0 vss sg13_lv_nmos w=20u l=1u ng=2
* reference mirror device: 3 fingers 10u/15u (450 um2), moderate inversion
* (gm/Id ~10/V at tt): pair sigma(dI/I) = gm/Id * sqrt(2)*3.9mV/sqrt(WL) ~0.26 %,
* 3 sigma ~0.8 % (1 % at ss_cold); 10u fingers as in the rest of the chip
XMN0 nc0  nb   vss vss sg13_lv_nmos w=30u l=15u ng=3
* four outputs: mirror device = copy of MN0, cascode = copy of MC0
XMN1 nc1  nb   vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC1 ib_pre iref nc1 vss sg13_lv_nmos w=20u l=1u ng=2
XMN2 nc2  nb   vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC2 ib_fb  iref nc2 vss sg13_lv_nmos w=20u l=1u ng=2
XMN3 nc3  nb   vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC3 ib_sh  iref nc3 vss sg13_lv_nmos w=20u l=1u ng=2
XMN4 nc4  nb   vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC4 ib_buf iref nc4 vss sg13_lv_nmos w=20u l=1u ng=2
.ends bias

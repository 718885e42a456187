* bias: current reference distribution of the digqpre channel (IHP SG13G2, schematic)
* Release 0.2 cut (issue 6: the review of release 0.1, RV3). Figures: schematic, op of the
* channel at the five corners, listed tt / ss_cold / ss_hot / ff_cold / ff_hot.
* Ports:
*   iref    input: 10 uA pushed INTO this pin from vdd (reference source, outside);
*           pin sits at V_GS(MC0) + V_GS(MN0): 0.639 / 0.761 / 0.669 / 0.616 / 0.522 V
*   ib_pre, ib_fb, ib_sh, ib_buf
*           outputs: each SINKS 10 uA out of the pin (cascoded NMOS mirror drain);
*           the receiving block feeds it from vdd with its own PMOS diode; the pin must stay
*           above V_GS(MN0) + V_DSsat(MC) + 20 mV (0.50 V at ss_cold); the lowest is ib_pre and
*           ib_fb at ss_cold, 0.526 V (ib_sh 0.554 with the fourth cut of the shaper, ib_buf 0.527)
*   vdd     supply 1.08..1.32 V (only a nominal pin: no device of bias draws from it)
*   vss     ground
* Current: no current of its own beyond the 10 uA reference. No start-up circuit needed: a
* plain mirror has no zero-current state other than iref = 0.
* Topology: the plain cascode mirror, two diodes stacked (MC0 on MN0): every MN sits at
* V_DS = V_GS(MN0), so the outputs copy the reference within 0.3 % at every corner
* (9.98..10.03 uA). Release 0.1's self-biased low-voltage cascode (MC0's gate 0.15 V above
* MN0's) needs V_GS(MN0) >= V_DSsat(MN0) + V_DSsat(MC0) + 40 mV, which fails at ff_hot
* (MC0 -79 mV, MN0 +3 mV); no cascode at all (scratch run) gave +4..+10 % at the higher pins
* (PSP's output conductance: 3.5..4.7 % per 0.6 V even at L = 30 um).
.subckt bias iref ib_pre ib_fb ib_sh ib_buf vdd vss
* reference cascode diode: 10u x 1u at 10 uA, V_GS 0.311 / 0.391 / 0.324 / 0.303 / 0.235 V;
* dense enough that it stays saturated as a diode at ff_hot (V_DS - V_DSsat 81 mV; a 40u x 1u
* diode would sit under its V_DSsat there), sparse enough for the outputs' compliance
XMC0 iref iref nc0 vss sg13_lv_nmos w=10u l=1u ng=1
* reference mirror device: 3 fingers 10u/15u (450 um2), moderate inversion
* (gm/Id ~10/V at tt): pair sigma(dI/I) = gm/Id * sqrt(2)*3.9mV/sqrt(WL) ~0.26 %,
* 3 sigma ~0.8 % (1 % at ss_cold); 10u fingers as in the rest of the chip;
* V_GS 0.328 / 0.370 / 0.345 / 0.313 / 0.287 V sets every MN's V_DS
XMN0 nc0  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3
* four outputs: mirror device = copy of MN0, cascode = copy of MC0 (gate at iref); the least
* margin is MC1/MC2 at ss_cold, 58 mV (margins bench)
XMN1 nc1  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC1 ib_pre iref nc1 vss sg13_lv_nmos w=10u l=1u ng=1
XMN2 nc2  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC2 ib_fb  iref nc2 vss sg13_lv_nmos w=10u l=1u ng=1
XMN3 nc3  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC3 ib_sh  iref nc3 vss sg13_lv_nmos w=10u l=1u ng=1
XMN4 nc4  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC4 ib_buf iref nc4 vss sg13_lv_nmos w=10u l=1u ng=1
.ends bias

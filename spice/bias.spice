* bias -- current reference distribution of digqpre
.subckt bias iref ib_pre ib_fb ib_sh ib_buf vdd vss
* iref: 10 uA pushed in from outside; each ib_* sinks 10 uA out of its block's own PMOS diode.
* A plain cascode mirror, two diodes stacked (MC0 on MN0): every MN sits at V_DS = V_GS(MN0), so the
* outputs copy the reference whatever the receiving pin's level; no zero-current state but iref = 0,
* so no start-up circuit. vdd is a nominal pin: no device draws from it.
XMC0 iref iref nc0 vss sg13_lv_nmos w=10u l=1u ng=1 ; cascode diode: dense enough to stay saturated as a diode when fast and hot, sparse enough for the outputs' compliance
XMN0 nc0  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3 ; mirror diode, 450 um2 in moderate inversion: a pair's current mismatch ~0.3 % (1 sigma)
XMN1 nc1  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3 ; copies of MN0 ...
XMC1 ib_pre iref nc1 vss sg13_lv_nmos w=10u l=1u ng=1 ; ... under copies of MC0 (gate at iref)
XMN2 nc2  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC2 ib_fb  iref nc2 vss sg13_lv_nmos w=10u l=1u ng=1
XMN3 nc3  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC3 ib_sh  iref nc3 vss sg13_lv_nmos w=10u l=1u ng=1
XMN4 nc4  nc0  vss vss sg13_lv_nmos w=30u l=15u ng=3
XMC4 ib_buf iref nc4 vss sg13_lv_nmos w=10u l=1u ng=1
.ends bias

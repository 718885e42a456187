* placeholder
.subckt bias iref ib_pre ib_fb ib_sh ib_buf vdd vss
XM1 iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends

* fbcore -- feedback resistor, pole-zero device and replica array of digqpre
.subckt fbcore in pre shin vg va vd vss
* unit U = sg13_lv_pmos 2u x 4u: weak inversion at I2'/n, so R_f = n UT / I2' with no threshold;
* W/L 0.5 keeps M3's strong-inversion current within the output stage's at overload
* M2/M3 row in one n-well tied to pre: 17 units, M2 in the middle, 8 M3 units each side, a dummy each end
* (vss: the substrate taps and guard rings of the drawn core; no device terminal)
XMD1  pre pre pre pre sg13_lv_pmos w=2u l=4u ng=1 ; dummy, row end
XM2   in  vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M2 = 1 U, the feedback resistor, row centre (common centroid)
XM3a  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 = k = 16 U: k times M2's current into the shaper's virtual ground
XM3b  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; (separate instances: each unit mismatches M2 as drawn)
XM3c  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3d  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3e  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3f  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3g  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3h  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3i  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3j  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3k  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3l  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3m  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3n  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3o  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XM3p  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1
XMD2  pre pre pre pre sg13_lv_pmos w=2u l=4u ng=1 ; dummy, row end
* M2' array in its own n-well tied to va: 5 x 20 units in a ring of dummies (7 x 22 places)
XM2P  vd vg va va sg13_lv_pmos w=2u l=4u ng=1 m=100 ; M2' = n = 100 U carrying I2' from va; drains apart from the gates, so fbbias can hold V_SD >= 4 UT with the sink off vg
XMD3  va va va va sg13_lv_pmos w=2u l=4u ng=1 m=54 ; dummies of the ring
.ends fbcore

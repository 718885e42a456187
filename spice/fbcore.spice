* fbcore -- nonlinear (weak-inversion) feedback resistor and pole-zero device of digqpre
* Unit U = sg13_lv_pmos w=8u l=0.3u ng=2 (two 4 um fingers), weak inversion at I2'/n = 2.6 nA.
* M2 = 1 U (pre -> in), M3 = k = 16 U (pre -> shin), M2' = n = 100 U diode (va -> vg).
* R_f = n*UT/I2' ~ 10 Mohm at tt; M3 carries k x M2's current whenever V(shin) = V(in).
* Ports:
*   in    preamp input (M2 drain), DC = V_GS(M1)
*   pre   preamp output (M2/M3 source and their n-well); rests at V(in), rises with signal/leakage
*   shin  shaper input, a virtual ground held at V(in) by the shaper (M3 drain)
*   vg    common gate of M2, M3 and gate/drain of M2'; = va - V_SG(M2') (~0.17 V tt, ~0.13 V ss_cold)
*   va    replica of V(in) from fbbias (M2' source and n-well)
*   vss   ground: the substrate taps and guard rings of the drawn core (no device terminal
*         in the schematic; the architecture, Layout: fbcore gains this port for its taps)
* Current: I2' = 0.26 uA (sunk at vg by fbbias) through M2'; M2 carries the leakage, M3 k x that.
.subckt fbcore in pre shin vg va vss
* --- M2 / M3 array: one n-well tied to pre; row of 17 units + 2 dummies ---
XMD1  pre pre pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; dummy (off: gate at source), row end
XM2   in  vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2  ; M2 = 1 U: R_f = n*UT/I2'; W/L 27 keeps vg >= 0.13 V at ss_cold
XM3a  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 1 of k=16 (separate instances: must mismatch M2 as drawn)
XM3b  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 2
XM3c  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 3
XM3d  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 4
XM3e  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 5
XM3f  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 6
XM3g  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 7
XM3h  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 8
XM3i  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 9
XM3j  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 10
XM3k  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 11
XM3l  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 12
XM3m  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 13
XM3n  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 14
XM3o  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 15
XM3p  shin vg pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; M3 unit 16
XMD2  pre pre pre pre sg13_lv_pmos w=8u l=0.3u ng=2 ; dummy (off), row end
* --- M2' array: own n-well tied to va ---
XM2P  vg vg va va sg13_lv_pmos w=8u l=0.3u ng=2 m=100 ; M2' = n = 100 U diode at I2'/n = 2.6 nA each
XMD3  va va va va sg13_lv_pmos w=8u l=0.3u ng=2 m=2 ; dummies (off) at both ends of the M2' array
.ends fbcore

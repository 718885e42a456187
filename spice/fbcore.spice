* fbcore -- nonlinear (weak-inversion) feedback resistor and pole-zero device of digqpre
* Unit U = sg13_lv_pmos w=2u l=4u ng=1 (release 0.2, issue 6; release 0.1: 8u x 0.3u ng=2),
* weak inversion at I2'/n = 2.6 nA. M2 = 1 U (pre -> in), M3 = k = 16 U (pre -> shin),
* M2' = n = 100 U diodes (va -> vg). R_f = n*UT/I2'; M3 carries k x M2's current whenever
* V(shin) = V(in).
* Why 2u x 4u (W/L 0.5, gate 8 um2, more than the old unit's 2.4 um2 for the M3/M2 match):
* with M2' a diode, V_SD(M2') = V_SG(M2') must be >= 4 UT at every corner (R = n UT/I2' x
* (1 - exp(-V_SD/UT)) follows the threshold otherwise) and vg = va - V_SG(M2') >= 0.10 V for
* the I2' sink. V_SG of the unit at 2.6 nA (block deck, well at source):
* 0.242 / 0.350 / 0.228 / 0.253 / 0.130 V (tt / ss_cold / ss_hot / ff_cold / ff_hot); in the
* channel V_SD(M2') = 0.242 / 0.347 / 0.228 / 0.252 / 0.132 V = 9.3 / 17.3 / 7.4 / 12.6 / 4.28 UT
* and vg = 0.138 / 0.122 / 0.180 / 0.106 / 0.162 V (margins bench, schematic). 2u x 3u gives
* 3.9 UT at ff_hot; a longer unit lowers vg at ff_cold, where the I2' sink is tightest.
* The small W/L also cuts M3's strong-inversion current: at V_SG 0.84 V, V_SD 0.4 V one unit
* carries 4..7 uA against 160..270 uA for the old unit (block deck); at 200 fC M3 peaks at
* 71..157 uA (scratch overload run), pre never falls below in and the output peak no longer
* falls with charge (overload bench: peak_drop_pct 0, recovery 0.011..0.023 % at every corner).
* Channel figures: decay 7.93 / 6.87 / 9.84 / 5.72 / 8.81 MOhm (spread 1.72); noise share of
* M2 64 e- at tt (noise bench).
* Ports:
*   in    preamp input (M2 drain), DC = V_GS(M1): 0.380 / 0.468 / 0.408 / 0.359 / 0.296 V
*   pre   preamp output (M2/M3 source and their n-well); rests at V(in), rises with signal/leakage
*   shin  shaper input, a virtual ground held at V(in) by the shaper (M3 drain)
*   vg    common gate of M2, M3 and gate/drain of M2' (= va - V_SG(M2'), values above)
*   va    replica of V(in) from fbbias (M2' source and n-well)
*   vss   ground: the substrate taps and guard rings of the drawn core (no device terminal
*         in the schematic; the architecture, Layout: fbcore gains this port for its taps)
* Current: I2' = 0.233..0.276 uA (sunk at vg by fbbias) through M2'; M2 carries the leakage, M3 k x that.
.subckt fbcore in pre shin vg va vss
* Layout: layout/fbcore.py (the architecture, Layout (release 0.2)); the dummies below are those it draws.
* --- M2 / M3 array: one n-well tied to pre; row of 17 units, M2 in the middle, 8 M3 units on each side,
* --- a dummy at each end ---
XMD1  pre pre pre pre sg13_lv_pmos w=2u l=4u ng=1 ; dummy (off: gate at source), row end
XM2   in  vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M2 = 1 U: R_f = n*UT/I2'; the middle of the row (common centroid)
XM3a  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 1 of k=16, units 1-8 left of M2 (separate instances: must mismatch M2 as drawn)
XM3b  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 2
XM3c  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 3
XM3d  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 4
XM3e  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 5
XM3f  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 6
XM3g  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 7
XM3h  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 8
XM3i  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 9, units 9-16 right of M2
XM3j  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 10
XM3k  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 11
XM3l  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 12
XM3m  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 13
XM3n  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 14
XM3o  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 15
XM3p  shin vg pre pre sg13_lv_pmos w=2u l=4u ng=1 ; M3 unit 16
XMD2  pre pre pre pre sg13_lv_pmos w=2u l=4u ng=1 ; dummy (off), row end
* --- M2' array: own n-well tied to va; 5 rows of 20 units in a ring of dummies (7 x 22 places) ---
XM2P  vg vg va va sg13_lv_pmos w=2u l=4u ng=1 m=100 ; M2' = n = 100 U diode at I2'/n = 2.3..2.8 nA each
XMD3  va va va va sg13_lv_pmos w=2u l=4u ng=1 m=54 ; dummies (off: gate at source) in the ring around the M2' array
.ends fbcore

# Design failures

Each failure met while designing digqpre: what failed, its cause, its fix.
Figures are from schematic scratch runs of the blocks or from the benches
named; none is from an extracted layout.

## Release 0.1

### preamp, fbcore, fbbias

1. **The preamp's bias network sat at zero current.** The operating point
   put ib at -4 V: the cascode gate needed the very current it enabled.
   Fix: a self-biased cascode (its gate at ib through 11.6 kOhm) in the
   input branch, so that the chain has no loop.
2. **Open-loop gain 56 dB.** M4 was in triode at 0.14 V (gds 1.9 mS) and the
   cascodes were short. Fix: M4's degeneration drop from 60 to 40 mV,
   cascodes at L = 0.5 um, a wider PMOS cascode.
3. **Rise time of pre 14 to 22 ns (limit 10 ns at ss_hot).** M1's input
   capacitance (~3 pF with Miller) cut the feedback factor, half of M1's
   signal current was lost into the fold node's conductance, and the
   cascode gates were not decoupled. Fix: decoupled cascode gates, cascode
   current from 74 to 110 uA (two bias branches at 5 uA, M4 at 94 fingers).
4. **ENC 232 e- from the preamp alone.** Bias-branch noise reached pre
   through the cascode and sink gates. Fix: rppd/MIM filters on M4's gate,
   the sink gate and the cascode gate.
5. **Start-up 21 to 25 us after the filters.** The cascode gate's capacitor
   to vdd held the cascode off at power-up, and the filters were slow. Fix:
   that capacitor goes to vss; filters of 200 kOhm and 100 kOhm.
6. **I2' came out at 0.15 uA** from stacked 1 um wide devices. Fix: one
   1 um x 2 um sink device, 0.259 uA.
7. **The contract's V_GS of M1 was a diode's.** 0.341 V at tt was measured
   with V_DS = V_GS; at the fold level (V_DS ~0.69 V) DIBL (~30 mV/V) gives
   0.314 V. No fix needed: the replica (fbbias) and the shaper's input copy
   the drain level, and the levels were re-read from the channel.

### shaper

8. **shin 4 mV below in.** The output sink drew 10 % more than meant (its
   drain at 0.84 V against its diode's 0.42 V). Fix: L = 4 um and a trimmed
   ratio.
9. **Lift compensation 17 % high.** DIBL of a 0.3 um copy. Fix: 2 um devices.
10. **Q of 0.63 instead of 0.707.** The lift sink's output resistance was
    only 120 kOhm, in parallel with the bridged-T midpoint (second review of the plan, case 3).
    Fix: L = 2 um raised it to 0.28 MOhm; Q from the AC response is 0.69 to
    0.705 at tt.
11. **Lift bias noise ~160 e-** through a 0.1 us gate filter. Fix: a 10 us
    filter (500 kOhm with ~18 pF of NMOS gate; a PMOS gate capacitor's
    leakage had moved the gate by 17 mV).

### buffer, bias

12. **Buffer output margin at ss_cold.** With sho's lowest level at
    0.72 - 0.25 = 0.47 V, out >= 0.20 V needs V_GS <= 0.27 V, which costs
    0.3 pF of input capacitance (W = 200 um). Kept at 0.09 pF: the lowest
    out is 0.158 V on the block bench, inside the 0.15 V limit but not with
    its 50 mV margin. In the channel (signoff run of release 0.1) the lowest
    out at ss_cold is 0.166 V. Open on its margin (review table, DR6).
13. **Buffer sink 40 mV from saturation.** Fix: the sink from 40u/4u to 80u/4u
    (54 mV).
14. **Mirror noise in the buffer ~45 % of its noise power.** Fix: a
    200 kOhm / 2 pF filter on the sink gate.
15. **ib at 0.38 V at ss_cold** with a 5u/2u PMOS receiver. Fix: 20u/2u
    (0.53 V).
16. **A false DC solution of the bias block at ff_cold** in an upward DC
    sweep (iref at -3.7e15 V; the rppd model warns 'V(i1,c) greater than
    vmax'). The operating point and the start-up transient are right; the
    block bench sweeps downward. Watched in the channel's benches.

### channel

17. **pre's step is 42 mV for 5 fC, not Q/Cf = 50 mV** (pulse and decay
    benches at tt). Cause: M2's drain junction lies in an n-well tied to
    pre, so it sits across Cf; with the other parasitics the feedback
    capacitance is ~119 fF against the MIM's 99.7 fF. The pole-zero ratio
    holds (M3's 16 units carry 16 times the junction; the charge into shin
    is 0.99 k Q). Fix of the measurement: the decay bench takes Cf as the
    charge over pre's step in the same run. The gain target (9.5 mV/fC)
    is missed by the same 16 % (8.56 mV/fC at tt with the first cut, 8.47
    with the second, whose shaper gives up 7 % of gain for sha's swing).

### the channel's first cut, and the second cut of preamp and shaper

The first cut of every leaf, wired as the channel, missed three rows in its
first signoff run (schematic): ENC 175 to 227 e- (limit 200), INL 2.30 % at
ff_hot and 1.21 % at ff_cold (limit 1 %), start-up 47.7 us at tt (limit
20 us). The second cut of preamp and shaper, below, meets all three (ENC
124 to 171 e-, INL <= 0.89 %, start-up <= 18.3 us).

18. **Preamp open-loop gain 48 dB at ff_hot.** pre rests at 0.21 V there and
    the sink's cascode had 58 mV across it (triode); M4 was also just out of
    saturation. With ~3.6 pF at in (M1's Miller part included) the charge
    left on the input moved with the signal: expansive INL, 2.30 % at ff_hot.
    Fix: a regulated cascode on the sink (Ma, 5 uA, holds ns at V_GS(Ma),
    which follows in): loop gain 61.5 dB at ff_hot, 66.7 dB at tt.
19. **A long-L single sink instead of the cascode** gave only ~20 kOhm
    (40 to 55 uS at 0.11 mA). Rejected.
20. **A larger output branch (0.16 mA) made INL worse** (1.83 to 2.06 %),
    the output resistance falling as 1/I. Reverted.
21. **Start-up of pre 23 us** after the larger gate-filter capacitors. Fix:
    the filter resistors halved (the preamp's noise share +3 e-).
22. **Rise of pre 10.5 ns at ss_hot** against the budget's 10 ns (first cut
    10.7 ns on the same deck), with the 1.6 pF pole-zero load. Open; the
    peaking time meets its row (62.9 ns at ss_hot).
23. **The shaper's mirror references XMpb and XMp2 gave 89 and 87 e-** of
    ENC: the x28 and x10 mirrors had no gate filter, and XMp2's noise also
    reached sha through the lift's Ik x Rk on the flat midpoint-to-sha path.
    Fix: filtered mirror gates (rppd + MIM, anti-parallel start-up diodes)
    and a lift referenced to an rppd divider from vdd.
24. **1/f noise of the lift devices** (0.3 um: 56 e- from XMl). Fix: 80u/1u.
25. **The lift sink left saturation at ff_hot** as the midpoint dipped to
    0.12 V in a 20 fC pulse: ~0.8 % of INL. Fix: unequal bridged-T arms
    (R1 = 0.3 of the sum at shin), the same transfer with half the dip.
26. **The shaper stuck ~5 us at start-up at ss_cold** when XMnc's gate went
    on the filtered vbnf: the vcp/vbn self-bias loop locked. Fix: XMnc back
    on vbn.
27. **sho settled in 14.9 us** with filter time constants of 2 to 3 us (and
    47.7 us with the first cut's 10 us lift filter). Fix: <= 1 us (+0.3 e-).
28. **Trimming C3 for Q = 0.707 raised the undershoot** from 0.14 to 0.73 %
    at tt (1.37 % at ss_cold in the signoff run); within the 2 % limit.
29. **sha's swing does not fit at 1.08 V at the first gain.** sha swings
    ~2.2 x the sho peak plus k I_L (R1 + R2); at ss_cold the swing was
    0.435 V in a 0.43 V window. Fix: the shaper's gain 7 % lower (~3 e- of
    ENC). The window is still only ~10 mV wider than the swing (row
    sha_room_rest, pending).

## Release 0.2

### preamp, fbcore, fbbias, bias (the review of release 0.1, RV1, RV2, RV3, RV5)

Figures from schematic channel runs of the release 0.2 cut (`signoff sim` and scratch decks of
the same cells), with the shaper's input finger set to the contract in a scratch copy;
listed tt / ss_cold / ss_hot / ff_cold / ff_hot where five are given.

30. **The M2' diodes out of saturation at ff_hot (RV2).** The 8u x 0.3u unit's V_SG at
    2.6 nA is 23 mV at ff_hot, and in (0.22 V) left no room to raise it. Fix: the contract's
    M1 finger (2u x 0.4u, in +75 mV) and a 2u x 4u unit: V_SD(M2') 9.3 / 17.3 / 7.4 / 12.6 /
    4.28 UT, vg >= 0.106 V, rf_spread 1.72 (was 1.90).
31. **Fold-back above full scale (RV1).** Cause: the old unit's strong-inversion current
    (~0.2 mA each at V_SG 0.84 V) let M3 sink more than the output branch and pull pre under
    in. Fix: the same 2u x 4u unit (4..7 uA each): pre never falls under in, the peak never
    falls with charge, recovery 0.011..0.023 % (overload bench). M2 and M3 still reach strong
    inversion above ~60 fC (V_SG up to 0.99 V at ff_cold); no clamp was added.
32. **PMOS fingers wider than ~12 um leave the model's smooth range.** At one V_SG a 16u
    finger carries 8 % less per um than an 8u one, an 18.8u finger 30 % less (block deck):
    the replica's M4r copied 10.0 uA instead of 11.75. Fix: 8u fingers in every matched PMOS.
33. **A cascoded mirror diode for M4 cannot hold 20 mV at ss_hot and ff_hot.** Mb and its
    cascode need V_SG(Mb) >= V_SD(M4) + both V_DSsat + 40 mV; Mb sat at -9 mV (ss_hot), the
    cascode at -36 mV (ff_hot). Fix: a plain diode; with the 42 mV degeneration it mirrors
    within -2.5..-4.5 % at every corner (block deck), taken by M4's finger count (198).
34. **The bias block's self-biased cascode fails at ff_hot; no cascode errs by 4..10 %.**
    Fix: the plain cascode mirror (two stacked diodes), possible once the receivers' plain
    diodes lift ib to >= 0.526 V: outputs within 0.3 %, least margin 58 mV.
35. **A fold level of 5 uA x R follows the rppd corner (+-10 %).** At ss_hot (wcs) Mc had
    no room at the 20 fC / 50 nA peak of pre, at ff_hot (bcs) M4 none. Fix: a divider law,
    drop = 0.9 x 5 uA x Rx + 0.1 x vdd: fold = vdd - 0.255 / 0.242 / 0.250 / 0.259 / 0.267 V.
36. **Two stacked saturated NMOS do not fit under pre at ff_hot.** pre rests at 0.296 V; a
    cascoded (or regulated) sink needs ~0.35 V for 20 mV each. Fix: one degenerated NMOS
    (37 mV at ff_hot), which also lowers the sink's noise. Left open: the preamp's loop gain is
    48.0..52.7 dB against the architecture's 60 dB (loop_preamp); the charge into an ideal
    virtual ground at shin is still 0.986..0.992 k Q with INL <= 0.27 % (scratch deck).
37. **An output branch of 30 uA for a higher sink impedance** raised the loop gain by 6 dB
    but slowed pre's rise to 16 ns at ss_hot and lifted the fold 47 mV in a 20 fC edge (M4
    4 mV from triode). Reverted to 0.11 mA.
38. **Weak-inversion NMOS mirrors far from their diode's V_DS err by 15..27 %** (DIBL): the
    replica's sink and its vcp branch fed from the I2' reference put va 5 mV under in. Fix:
    a degenerated 5 uA reference for them, as in the preamp; va - in now -1.7..+0.9 mV.
39. **Mc's gate capacitor returned to vdd (RV5, as first proposed) doubled the in-band
    supply charge** of these blocks (2.05 fC per 20 mV at tt, shaper and buffer on a quiet
    supply) against 0.93 fC to vss: the fold then steps with vdd, and M1's Cgd and DIBL put
    charge on in. Fix: 1/3 of it to vdd, 2/3 to vss, so that the fold's fast step cancels M4's
    output-conductance step: 0.10..0.19 fC over the corners.
40. **A 24 pF M4 gate filter** (Rfp's share 33 -> 19 e-) slowed start-up to 26 us at ss_hot
    (limit 20). Reverted to 12 pF.
41. **The I2' sink keeps only 9 mV (ff_cold) and 16 mV (tt) of the 20 mV margin.** Open. Its
    V_DS is vg = in - V_SG(M2'); V_SG(M2') at 2.6 nA falls ~0.12 V from ff_cold to ff_hot, so
    the 4 UT bound at ff_hot and the sink's margin at ff_cold leave a window of a few mV; a
    sink unit deeper in weak inversion would lower its V_DSsat but takes its reference diode
    out of saturation at ff_hot.

### shaper and buffer (the contract of release 0.2: M1's finger 2u x 0.4u, fold at vdd - 0.25 V)

Figures are from the schematic channel with the preamp and fbbias cut to the
contract in a scratch cut (not the preamp's own),
`signoff sim signoff/digqpre.toml BENCH --corner C`, and from scratch decks
named in the shaper's netlist.

42. **XM3 in triode at ss_hot (V_DS - V_DSsat -135 mV).** The contract's fold
    is 50 mV deeper than release 0.1's, and shin rose 55..80 mV, which the
    lift added to sha (0.82 V at ss_hot). XM3's V_DSsat is ~4 UT (0.137 V at
    85 C) however wide it is, and the preamp's 1 ns edge lifts shin before the
    loop answers, which costs XM3 another ~17 mV at the edge. Fix: sha's rest
    level moved to 0.644 V at ss_hot, the shaper's gain 15 % lower so that the
    20 fC swing at 50 nA still clears 0.30 V, XM4 at 150 uA (XM3 keeps current
    through the edge), XM3 416u: margin 20.5 mV at the edge.
43. **The fold source's cascode under V_DSsat at ff_hot (XMpcr -25 mV).** With
    its gate on vcp, V_SD(XMpcr) = V_SG(XMpb) - V_SD(XMpb), and V_SD(XMpb)
    followed the fold to 0.25 V. A narrower unit (4u/1u) then left XM2 itself
    -9 mV. Fix: a 12u/1u unit and a self-biased cascode (gate at ib, 14k from
    the diode's gate): XM2 >= 51 mV, XMpb >= 29 mV.
44. **The shaper's bias locked at zero current in the start-up bench at
    ss_cold** (shin at 1 mV after 100 us). vcp set the gates of the cascodes
    that carried the current making vcp (XMpcr, XMp2c); with vcp at vdd both
    stayed off. Fix: the self-biased cascode of 31, which has no loop.
45. **A lift level that does not follow vdd does not fit at 1.08 V.** sha must
    rest below fold - V_DSsat(XM3) - 20 mV (vdd-referenced) and above 0.30 V +
    the 20 fC swing at 50 nA (ground-referenced, 13 % larger at ff than at ss),
    and iref x rppd moves 10 % against the direction needed. Lift levels with
    0.20..0.35 V/V of vdd left sha 20..50 mV outside the window at ss_hot or
    ff. Kept: 0.45 vdd through a 1.15 resistor ratio (sha moves 0.52 V/V; out
    0.34 V/V, release 0.1: 0.42). Open (RV5).
46. **A long lift filter with a power-on switch** (to keep a supply step's
    DC shift out of the band) was dropped: the switch, off with V_DS = 0, is a
    device the margins bench judges, and at ss_cold its gate (at most vdd)
    barely exceeds the filtered node plus V_T. A second RC pole of 40 pF
    doubled sho's start-up (33 us at ss_hot). The filter stays at ~1.4 us.
47. **Start-up 22 us at ss_hot** with XM2's gate filter at 260k / 7.4 pF (2.7 us
    with XM2's gate) and 70 pF on the lift gate. Fix: 100k / 15 pF (filters
    better above 1 MHz) and 40 pF: 17.7 us, set by the preamp's pre.
48. **The lift's master chose between two slopes.** Weak-inversion masters
    track shin across process but rise 20..50 mV from -40 to 85 C (XM3's
    ceiling falls ~45 mV); strong or long masters fall with temperature but
    the master's current doubles from ss to ff, so sha fell from ss_hot to
    ff_hot. Fix: a moderate master (W/L 1 per quarter of I_L, L=4u) and the
    resistor ratio 1.15, which adds -0.15 shin (sha higher at ff).
49. **An offset sink on the lift divider (2 uA from the NMOS reference)** put
    the reference's 1/f noise into sha below 100 kHz (23..49 e-). Removed.
50. **The lift sink under V_DSsat at ff_hot in a 20 fC pulse (-21 mV).** mid
    rests at shin (0.294 V) and dips with R1's share of the signal current.
    Fix: R1 = 0.25 S (C3 retuned for the same P C3), sink W/L 4 with 1.5k:
    35 mV.
51. **Undershoot 1.97 % at ss_hot with tau1's resistor at 13.2k.** At 3..10 MHz
    that resistor into its capacitor is the heaviest load on sha and softens
    the virtual ground. Fix: 26.5k into half the capacitance (same tau1):
    0.90 %; tau1's kT/C rises from 27 to 39 e- at tt.
52. **Q trimmed to 0.70..0.71 raised the ss_hot undershoot to 1.19 %.** Kept at
    0.69 (0.84 %), inside the 0.67..0.75 row.
53. **The buffer's out at 0.144 V at ss_cold** (20 fC at 50 nA, row 0.15 V)
    with sho's lower rest level. Fix: follower 160u (V_GS -26 mV): 0.175 V.
54. **Degenerating the buffer's sink** (3k) cut its noise by 2 e- and left it
    52 mV under V_DSsat at ss_cold. Reverted; a 1.5 pF MIM at out lowers the
    follower's kT/C noise instead (60 -> 39 e- at tt).
55. **NMOS L=4u mirrors read 10 % high with their drains far from the diode's
    V_GS** (XM4 at sha), and a 3u finger copying a 6u finger read 4.1..5.4 uA
    for 5 uA (narrow-width threshold). Fix: one finger for all copies of the
    NMOS reference, XM2 trimmed against XM4's real current.

### shaper and buffer, fourth cut (the integrated channel of release 0.2)

Figures are from the schematic channel with the extracted fbcore and the front end's final cut,
`signoff sim signoff/digqpre.toml BENCH --corner C -j 2` in the fourth cut's run (shaper2), and from
scratch op and block decks of the same cells; listed tt / ss_cold / ss_hot / ff_cold / ff_hot.

56. **shin - in out of its 2 mV at ff_hot (-2.68 mV; +1.71 mV at ss_cold).** The shaper's fold
    was 5 uA x R and moved +-25 mV with the rppd corner against the preamp's divider law, and XM1's
    current did not follow the preamp's M1 (10.43..10.74 uA per finger over corners). Fix: the
    preamp's law (0.9 I Rx + 0.1 vdd, Rx/Ry = 0.11, XMcr at XM3's density) with a drop 34..41 mV
    smaller, XM1 ~2 % above M1 per finger for the DIBL of that difference (one finger: -1.2..-1.8 mV
    per 50 mV), and a plain fold-source mirror whose V_SD error runs the same way as the preamp's M4:
    shin - in +0.31 / -0.40 / +1.22 / -0.90 / +0.94 mV.
57. **The bias block's cascode xbias.xmc3 under V_DSsat at ss_cold and ss_hot (-76 / -67 mV).**
    The shaper's self-biased cascode hung 10 uA x 14k under its diode: ib at 0.381 V at ss_cold.
    Fix: a plain PMOS diode at ib (4 fingers 4u/1u): ib 0.554 V, xmc3 86 / 107 mV. No loop is left
    in the shaper's bias chain.
58. **The fold source at 12 mV at ss_hot once the fold rose toward vdd - 0.20 V.** At 3.3 uA per
    4u/1u finger V_DSsat is 0.184 V at ss_hot against a 197 mV drop. Fix: half the density (114
    fingers at 2.4 uA, V_DSsat 0.172 V) and a drop of 209 mV at ss_hot: XM2 34 mV, XM3 40.5 mV at
    the injection edge.
59. **An L = 2u fold-source mirror** (same W/L, less channel-length modulation) widened shin - in's
    spread over corners from 1.9 to 2.2 mV: the preamp's M4 error, which XM1 must follow, is itself
    a short-channel one. Kept L = 1u.
60. **Scaling the bridged-T for +10 % gain overshot.** C2 / 1.1, R1 and R2 x 1.1 and C3 x 1.1/1.21
    (the same tau0, Q, tauz on paper) gave +13 % gain, Q 0.710 and tauz +5 % (the amplifier's finite
    gain at the new output branch). Fix: C3 4.5 % smaller and C2 1.5 % larger: +11 % (32.7 mV at
    5 fC at ss_hot), Q 0.688..0.693.
61. **sha_min under 0.30 V at ss_cold (0.295 V) and ff_cold (0.294 V)** with the larger gain and the
    third cut's lift. Fix: the lift divider's b from 0.45 to 0.4755 (+22..29 mV of sha): 0.320 /
    0.325 V; in 20 mismatch samples at ss_cold 0.311 V at the lowest.
62. **Supply rows (RV5) not met: out follows vdd at 0.35..0.39 V/V, in-band 0.13..0.30 fC.** With
    the lift's divider on a quiet supply (scratch) the DC shift is 0.001..0.004 V/V and the in-band
    figure 0.118 fC at tt, 0.221 fC at ff_hot: the DC shift is the lift's alone, the in-band rest is
    mostly the front end's (0.10..0.19 fC by the preamp's own notes). Attempts at a lift of ~0.2 V/V,
    each against the simulated window (ss_cold >= 0.667 V, ss_hot <= 0.696 V, ff_cold >= 0.709 V):
    (a) a 4x wider master (weak inversion) with b = 0.39: out 0.33 V/V, but sha rose 33 mV from
    ss_cold to ss_hot, 0.647 V at ss_cold and 0.688 V at ff_cold; (b) a 5 uA PMOS copy of ib into the
    divider node with b = 0.26: out 0.22..0.25 V/V, but sha 0.738 / 0.740 V at ss against 0.703 /
    0.688 V at ff (iref x rppd is 10 % high at wcs): with ss_hot under its ceiling ff_cold is 51 mV
    under its floor; (c) a linear fit of the level over the five corners from vdd, an NMOS V_GS, a
    PMOS V_SG and iref x rppd: 0.2 V/V misses the window by 10..22 mV, 0.30 V/V fits with 2..14 mV
    to spare. Every level source but vdd is high at ss, where the window needs it low; a level free
    of vdd needs a process-free reference of ~0.5 V within +-15 mV. Open; kept 0.35..0.39 V/V.

### the drawn core and the integrated channel (release 0.2)

63. **The kit's KLayout LVS deck mismatched on the dummies.** It drops
    devices with all four terminals on one net from the layout only. Fix:
    scripts/spice2cdl.py leaves those devices out of the netlist it writes
    for that deck (signoff's LVS drops them on both sides).
64. **pre to shin wiring of 22.8 fF (1.4 % of C1)** with the two buses
    0.3 um apart. Fix: 1.1 um apart, 14.5 fF.
65. **DRC faults (Cnt.h, M1.b) with a two-finger unit**, and LU.a (a well
    tie farther than 20 um) with the release 0.1 unit in the array. Fix:
    the gate pad reaches every tied stripe, Via1 end caps along x; the
    2u x 4u unit passes.
66. **The planted fault m3_one_unit could not be caught once the rows ran
    on the extracted core**: it changed the schematic only, extraction then
    refused the mismatch, and a crash is no catch. Fix: the patch changes
    schematic and layout alike, and the fault remakes the GDS.
67. **The pulse bench stopped on the extracted core**: it probed M2' by its
    device name, which extraction renumbers. Fix: the bench reads nets
    only; M2' and the I2' sink are judged by the margins bench.
68. **The merged channel's operating point stopped on a false solution**
    (shin -0.18 V, sho -2e14 V, tau1's rppd beyond its vmax), and the pulse
    transient from it ran for tens of minutes. The direct Newton solve
    from zero wandered off; the circuit itself starts up (startup bench).
    Fix: gmin stepping first for every operating point (ngspice option
    noopiter, signoff/digqpre.toml).

## Release 0.3

### the model (model/digqpre.sv, its runner and bench)

69. **A string `case` in Icarus Verilog 13 compiled and ran wrong**
    ("VVP ERROR: %cmp/u operand width mismatch"): the parameter rf0 was read
    as k, and vvp still exited 0. Fix: names compared with `==` in a loop;
    the runner fails on any ERROR, FATAL or WARNING line of vvp.
70. **Every event of the model's bench carried the next event's charge**:
    `fork pulse(q) join_none` started each pulse after the parent had read
    the next line. Found by the test of two overlapping events (20 % off).
    Fix: two readers of the events file, one switching each event's current
    on at t, one off at t + 1 ns; no fork.
71. **A plusarg was read as 0**: numpy's repr reached vvp as
    `+tstop=np.float64(...)`, which vvp only warned about. Fix: numbers
    formatted with %.17g, and the runner fails on a warning.
72. **The 10 ms event train ran for about 30 minutes**: the bench scanned
    256 record slots every step (178 us a step). Fix: a ring of open records.
73. **The model bench's kdc read 0.8 % high from a transient**: the
    preamp's open-loop gain has a doublet near 50..100 kHz, so Q - cf dv is
    a poor estimate of M2's charge on microsecond scales. Fix: kdc from the
    DC transfer into shin (operating points 1 nA apart), printed with print
    (ngspice's echo keeps 6 digits, too few for a difference of 1.6 uA
    currents).
74. **tpre from pre's 10-90 % rise / 2.2 came out ~6 % short**: the decay
    lowers the top of the rise. Fix: tpre is the one pole that, in the
    model's equations with the 1 ns edge and the decay, rises 10-90 % as
    pre does.
75. **A command bench's deck run by hand found no PSP model**: signoff
    passes its OSDI start-up file through SPICE_USERINIT_DIR. Fix: set it
    when a deck is rerun by hand.

### the datasheet's curves

76. **.noise stopped with "no data saved for Noise analysis"** in the
    enc_cdet deck: a save list before .noise. Fix: every .noise first, the
    transients after it. `wrdata name_$var.dat` took `var.dat` as the
    variable's name; `{$var}` works.

## Release 0.4

### shaper and buffer

Figures are from the schematic channel with fbcore's schematic
(`signoff sim ... --schematic`), at the five corners and at the crossings of
benches/crossings.toml.

77. **The fold source XM2 at 15.5 mV over V_DSsat at a crossing** (ss MOS
    with bcs passives, 1.08 V, 85 C, in the 20 fC edge; margins bench). The
    fold's drop follows I Rx as the preamp's does, so the bcs rppd corner
    shortens XM2's V_SD while 85 C raises its V_DSsat (2.4 uA per 4u/1u
    finger). Fix: 170 fingers at ~1.6 uA with the diode XMpb and the copy
    XMp2 at 6 fingers: 29 mV there. The lower density shrinks the mirror's
    V_SD error, which moved shin - in by ~0.8 mV a finger: 171 fingers put
    it at +2.3 mV at that crossing; 170 gives -1.54..+1.50 mV over the five
    corners and the twelve crossings.
78. **Longer lift devices for their 1/f noise** (XMr, XMr2 at 8u/8u, XMl at
    four 8u/8u fingers, same W/L): the master's flicker share fell, but sha
    rose 26 mV at tt (the longer master's V_GS is lower) and the ENC moved
    only 156.3 -> 155.8 e- at tt, the sink's thermal noise (46 e- of its
    55 e-) being the larger part. Reverted: retrimming b for the level would
    move every corner's window for ~1 e-.
79. **The leaves' headers had gone stale** (design review of release 0.3,
    RV9): 30..40 lines of run figures, cuts and history above the shaper's
    and the buffer's devices. Fix: a title line, ports and short reasons
    beside the devices; the history is in items 42..62, the figures in the
    datasheet.
80. **The follower's drain on an RC to keep a supply step out of sho**
    (supply bench at ff_hot, each block's supply stepped alone in a scratch
    deck: buffer 1.02 mV at out in 200 ns, 0.14 fC; shaper 1.24 mV; the rest
    of the channel 1.63 mV). With the follower's drain on a quiet supply the
    buffer's share fell to 0.01 mV: the step couples through the follower's
    gate-drain capacitance into sho, whose only other load is tau1. The
    drain through 10k with 30 pF of NMOS gate cut the buffer's share to
    0.39 mV, but the follower's gain fell 1.3 % at tt and 1.8 % at ss_hot
    (its output conductance at 0.2 V less V_DS), which the gain rows cannot
    spare; a cascode NMOS on that drain has no room at 1.08 V (its source
    sits V_GS plus body effect, ~0.55 V at ss_hot, under its gate).
    Reverted; open.
81. **A supply step put a fast charge into shin** (the same scratch deck,
    shaper alone: -0.85 mV at out 50..80 ns after the step, a shaped pulse,
    then the lift's slow rise). With XM3's gate capacitor all to vdd the
    fold follows vdd at once, and XM1's drain couples it into shin; with it
    all to vss the pulse came out +1.6 mV. Fix: 0.65 of the capacitor to vdd
    and 0.35 to vss (XCfc, XCfc2): the fast part is gone (<= 0.14 mV) and
    the shaper's share is the lift's slope alone, 0.65 mV in 200 ns. The
    channel's figure (supply bench) fell where it was worst, 0.30 -> 0.22 fC
    at ff_hot and 0.43 -> 0.31 fC at ss MOS with bcs passives, 85 C, but rose
    at ss_cold (0.14 -> 0.20 fC), ss_hot (0.17 -> 0.22 fC) and the wcs
    crossings: the old pulse had offset part of the front end's share.
82. **The gain moves 2.7 % from 1.08 to 1.32 V at tt** (pulse bench, -1.5 /
    +1.2 % against 1.2 V; a scratch deck of the same run split it: pre's
    step +1.15 %, sha over pre +1.3 %, of it the shaper's DC transimpedance
    +0.6 % with the loop gain, tau1 -0.7 % as its NMOS gate grows with sho's
    level, the follower +0.9 %). A follower at L = 2u (320u wide) did not
    help: the span stayed 3.1 %, the gain fell to 6.0 mV/fC and the peaking
    rose to 62 ns (its gate in tau1). Reverted; open, with sho's level on vdd.
83. **tau1's resistor at 1/1.3 with its capacitors x1.3** (its kT/C share):
    ENC -0.5 e- at tt and -0.7 e- at ss_hot, the gain -0.8 %, the ss_hot
    tail 0.13 -> 0.33 %. Reverted.

### fbbias: the I2' sink at M2''s drains, the vg loop, the replica (schematic, fbcore's schematic)

84. **A resistor-loaded PMOS pair driving vg with vd's capacitor straight to vss
    had no phase margin to speak of.** vd is a current-summing node (M2''s drains
    against the sink, GOhm) and integrates; with the vg pole (Rg with the 5.4 pF
    that holds vg against M2/M3's gate charge) near the crossover the loop had
    ~5 deg by hand. Fix: vd's capacitor through a resistor (Rzd 80 kohm, Cvd 5 pF),
    whose zero leaves the loop 73..78 deg at the five corners (Tian injection at
    the gate of Mpb, scratch deck built with benches/loop.py's functions).
85. **The I2' sink dipped under 20 mV in the 20 fC / 50 nA pulse at ff_hot
    (14.8 mV, 23 mV at rest).** vg rises ~13 mV with pre (M2/M3's gate charge;
    it did so before, vg_min_v only sees its lowest point) while va overshoots
    and then undershoots by a few mV; M2''s current falls and vd, a high-impedance
    node, follows down. Fix: a faster vg loop (10 uA tail, Rg 65 kohm) and a
    wider, deeper-in-weak-inversion sink (below).
86. **A sink and diode scaled to 4u x 8.4u (same W/L, four times the area) left the
    diode 4 mV from triode at ff_hot**: the longer device has a lower V_GS at the
    same current per square. A 2-unit sink off a 38-unit diode at 10 uA doubled I2'
    (the ratio, not the density, sets I2'). Fix: a 4-unit sink off a 76-unit
    reference Mr at 5 uA, whose drain is held at 1.7 x V_GS by a divider (R1, R2,
    C1 across R1): V_DSsat of the sink falls ~12 mV at ff_hot (0.143 -> 0.131 V),
    and the mirror's drains sit within ~0.1 V (DIBL of the 4.2 um NMOS is ~0.7 %
    per 10 mV of drain difference, block deck).
87. **A 16-finger replica mirrored from a diode of 16 times Mb's area at the same
    W/L (L = 2 um) gave M4r 1.73x its current**: the long PMOS has a higher V_SG at
    the same current per square, and the ratio moved 1.69..1.77 over the corners.
    Not kept: the diode is Mb's, as in the preamp.
88. **V_SD(M2') fell to 3.98 UT at ss MOS with bcs passives, 85 C** (crossings):
    the pair's rest point follows Mpa's share, vg / Rg, and with bcs passives Rg is
    10 % low; a share of a quarter of the tail leaves ln(share) in va - vd. Fix for
    now: the pair's ratio 8 -> 8.5 (4.06 UT there); the same dependence puts the
    sink at 14.3 mV in the pulse at ff MOS, wcs passives, 1.32 V, 85 C (open).
89. **The pair's rest point still moved 0.65 UT over the hot corners and
    crossings** (4.06 UT at ss MOS with bcs passives, 4.71 UT at ff MOS with wcs
    passives; the sink 14 mV there): with Mpa's share flowing straight into Rg,
    va - vd = n UT ln(N (It - I_A) / I_A) keeps ln(vg / Rg). Fix: Mpa's share
    meets a fixed sink My (38 units of Mr) at a high-impedance node y, and an NMOS
    follower from y drives vg into Rg: the share is pinned at a quarter of the
    tail, and va - vd reads 4.33..4.44 UT at every hot corner and crossing.
90. **With that follower at 10 uA in 20u x 1u, Mpa left saturation at ff_hot**
    (-10 mV): y = vg + V_GS(follower) rose over t - V_DSsat(Mpa), t being only
    va + V_SG(Mpa) when in is lowest. Fix: a wider follower (80u x 1u) at 5..9 uA
    (Rg 20 kohm), ~0.1 V lower V_GS; its gm still keeps vg's pole clear of the
    loop's crossover (phase margin 66..72 deg with Cy 10 pF, Cvd 20 pF, Rzd 80 kohm).
91. **The supply step's in-band charge rose from 0.198 to 0.289 fC at tt (supply
    bench) once fbbias's replica took the preamp's gates** (pbf, nbf, vcp): the
    replica now follows in on the step, and the extra gate load shifted the
    cancellation that Mc's split gate capacitor had been set for. Fix: that
    capacitor's vdd part 2.5 -> 3.2 pF (a sweep of 2.0..4.0 pF at tt): 0.152 fC at
    tt, 0.144..0.217 fC over the five corners.
92. **The degenerated NMOS sinks (the preamp's Mns, the replica's Mnsr) sat at
    15.5..16.2 mV with fast MOS, wcs passives, 1.32 V, 85 C** (crossings): pre and
    va rest lowest there while the rppd drop is 10 % high. Fix: 18 kohm per unit
    (22 before): 25.9 mV there; the cost is 0.6 e- of ENC at tt and 0.8 dB of the
    preamp's loop gain (k 14.69 -> 14.61 at tt, model bench).

### the merged channel

93. **The split of XM3's gate capacitor (item 81) raised the channel's
    in-band supply figure once the front end's share had changed** (supply
    bench, the merged leaves with the extracted fbcore, five corners):
    0.233 / 0.282 / 0.310 / 0.194 / 0.209 fC at tt / ss_cold / ss_hot /
    ff_cold / ff_hot with the split, 0.153 / 0.147 / 0.151 / 0.201 / 0.211 fC
    with the capacitor all to vdd. Cause: the shaper's fast charge, of the
    other sign, cancels part of the front end's (the replica now on the
    preamp's gates, failure 91). Fix: back to all to vdd (XCfc, 2 pF).

## After release 0.4

### INL with fast MOS at 1.08 V and -40 C

94. **INL 1.090 % against 1 % with ff MOS, bcs passives, 1.08 V, -40 C, no
    leakage** (linearity bench on a 1 fC grid, 0 .. 20 fC; `signoff sim
    signoff/digqpre.toml linearity --corner ff_cold --at vdd=1.08`; schematic
    leaves with the extracted core; 0.797 % at 50 nA). The transfer is
    expansive: out per fC 7.43 mV at 1 fC, 7.83 mV at 20 fC. The earlier
    linearity deck (0, 2.5 .. 20 fC, nine points) read it lower, and no
    run covered fast MOS at 1.08 V. Cause, from the stages in the same run:
    pre per fC falls 5.4 % from 1 to 20 fC, sha per fC rises 0.9 %, sho per
    fC 5.7 %. sha's pulse widens with the charge (half-height width 39.4 to
    41.7 ns), so tau1, which halves the peak, passes more of it. Two
    scratch runs split the cause:
    - XCg, tau1's NMOS-gate half, as a MIM of the same value: 0.959 %. Not
      kept: it gives gain_rise 1.119 and gain_fall 0.896 (pulse at tt,
      ff_cold, ss_hot), because tau1 then follows the MIM corner like C2.
    - tau1 as an ideal resistor and capacitor: 0.960 %. sho over sha still
      rises 4.1 %, so tau1's capacitance carries only about an eighth of
      the bow.
    The rest comes from the pole-zero. C1 was 16 units of Cf's MIM, but
    pre's step is the charge over cf_eff, which holds M2's junctions and
    the preamp's finite-gain share. The fast path therefore carried 6.5 ..
    11 % less than k times the charge, and M3 returned the rest. On a large
    charge pre rises well above in, M2 and M3 conduct exponentially, and
    that rest arrives within the pulse (pre per fC at 50 ns: 9.30 mV at
    1 fC, 5.46 mV at 20 fC). Fix: C1 at 17 units. In a scratch run of the
    case, 18 units read 0.457 %. With 17 units and the lift of item 95
    (signoff run of the channel), the case reads 0.754 % (0.537 % at
    50 nA), and INL is at most 0.628 % at the five corners. The gain rises
    5.6 % at tt (7.46 mV/fC) and the pole-zero rows fall (k / kdc0 0.68 ..
    5.60 % off, pz_residual 0.22 .. 0.53 %). The ENC falls 3 %, and
    undershoot rises to 0.83 % (ss_hot) and 1.01 % in the ss_hot samples.
    The case stays a row, inl_ff_1v08_cold. A run of the linearity bench
    at the twelve corners of make crossings, at 0 and 50 nA (`signoff sim
    benches/crossings.toml linearity --at ileak=0,5e-8`, circuits of
    commit 6b13a00), reads at most 0.754 %, at this case. The next worst
    is 0.700 %, ss MOS with bcs passives, 1.08 V, -40 C.
95. **With C1 at 17 units, sha's lowest level at 20 fC and 50 nA fell to
    0.306 V at ss_cold, and to 0.2995 V against 0.30 V with typical MOS and
    bcs passives** (tail bench in the channel's run and in make crossings).
    The corrected pole-zero puts 5.6 % more signal on sha. Fix: the lift's
    divider from b = 0.4755 to 0.4835 (XRda 498.2 um, XRdb 466.4 um), which
    raises sha ~11 mV at rest. sha's lowest is now 0.314 V at ss_cold and
    0.308 V at tt_bcs. XM3 keeps 30 mV under the fold at ss_hot (margins),
    and supply_dc rises from 0.391 to 0.398 V/V at ff_cold, since b's share
    of vdd is larger.

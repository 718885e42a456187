# Design failures

Each failure met while designing digqpre: what failed, its cause, its fix.
Figures are from schematic runs in the block designers' run folders or from
the benches named; none is from an extracted layout.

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
    only 120 kOhm, in parallel with the bridged-T midpoint (issue 4, case 3).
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
    its 50 mV margin. Open (docs/review.md, DR6).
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
    is missed by the same 16 % (8.56 mV/fC at tt): open.

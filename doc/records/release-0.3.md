# Release 0.3: what `signoff run --release` said

Run on 2026-12-23 (17:25 to 17:36 UTC) in the working tree of main at
ddb35f7 (the model, its bench, its fault and the datasheet merged; the
design failures record was being edited, no design file), signoff 1.6c,
8 cores. Its verdict lines and the items that failed are copied below as
the tool printed them; the whole logs stay in build/signoff/ (not
committed).

## The drawn core: `signoff run signoff/fbcore.toml --release`

```
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          no block is handed over with a LEF
PASS  lock         2 of 2 items passed, 0 s
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  spec         2 of 2 items passed, 4 s
PASS  drc          1 of 1 items passed, 8 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 5 s
figures: fbcore.area_um2=5571
SIGNOFF PASS fbcore: 6 passed; not applicable: lef, rebuilt, goals
```

SIGNOFF PASS: DRC clean, LVS matched, extraction, core_ratio, and the
planted layout fault (m2p_unit_length) caught.

## The channel: `signoff run signoff/digqpre.toml --release`

```
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the channel is a continuous-time analog front end with no logic; its rows judge transistor benches and the real-number model
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the channel is a continuous-time analog front end with no logic; its rows judge transistor benches and the real-number model
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the channel is a continuous-time analog front end with no logic; its rows judge transistor benches and the real-number model
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the channel is a continuous-time analog front end with no logic; its rows judge transistor benches and the real-number model
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         23 of 26 items passed, 343 s
        fail margin_min: 8.901 mV (at least 20) at ff_cold; 5 values from 8.901 to 25.03, 3 outside [open: the I2' sink (fbbias XMsk1) keeps 8.9 mV (ff_cold), 16.2 mV (tt), 17.8 mV (ff_hot) of the 20 mV margin; every other device holds 20 mV. vg = va - V_SG(M2') is 0.106 V at ff_cold once V_SD(M2') >= 4 UT holds at ff_hot, and PSP's V_DSsat does not fall under ~4.3 UT; three attempts in Attempts on rows still unmet]
        fail supply_dc: 0.39104 V/V (at most 0.2) at ff_cold; 5 values from 0.35197 to 0.39104, 5 outside [open: out follows vdd at 0.35..0.39 V/V against 0.2 (RV5): the shaper's lift divider; every level source but vdd reads high at the slow corners, where sha's window at 1.08 V needs it low; attempts in Attempts on rows still unmet]
        fail supply_inband: 0.304527 fC (at most 0.1) at ff_hot; 5 values from 0.13301 to 0.30453, 5 outside [open: a 20 mV supply step reads 0.13..0.30 fC in band against 0.1 (RV5): the lift's DC shift plus 0.10..0.19 fC from the preamp; attempts in Attempts on rows still unmet]
PASS  goals        3 of 3 items passed, 0 s
PASS  faults       2 of 2 items passed, 29 s
figures: gain_rise=1.0844 gain_fall=0.91904 rf_spread=1.7213
SIGNOFF FAIL digqpre (not signed off): 3 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt
```

SIGNOFF FAIL: a release run allows nothing open, and three of the project's
own rows from the review of release 0.1 stay open: margin_min (RV3, the I2'
sink, 8.9 mV of its 20 mV margin at ff_cold) and supply_dc and
supply_inband (RV5: 0.35..0.39 V/V against 0.2; 0.13..0.30 fC against 0.1).
Each stands in signoff/pending with its best figure, and its attempts are in
"Attempts on rows still unmet" (three on margin_min, four on the supply
rows). No out_of_reach was added: that key is written only into the locked limits.
Every locked row of the specification is met at every corner, the model row
among them: 0.149 / 0.439 / 0.410 / 0.314 / 0.304 % at tt / ss_cold /
ss_hot / ff_cold / ff_hot (model against the schematic channel with the
extracted core, 10 fC at 0 nA). Both planted circuit faults are caught:
m3_one_unit by undershoot, shaper_c3_eq_c2 by shaper_q.

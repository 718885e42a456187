digqpre: cases of the second review of the plan
================================================

A second review read the plan and the specification, simulating nothing,
and found three cases. Each one held for the plan; this page says what it
was and how the design answers it. Figures are from the schematic, in the
signoff run of release 0.1 unless another run is named.

1. The resistor lift ties sha's rest level to V_GS(M1)
-------------------------------------------------------

With a resistor from the bridged-T midpoint to vss, no DC current enters
shin, so sha rests at a fixed multiple of shin, that is of V_GS(M1). The fast
hot corner lowers V_GS by 0.1 V or more, so sha would rest near 0.55 V and a
20 fC pulse at 50 nA would drive the amplifier's sink out of saturation.

The shaper has no lift resistor: a degenerated NMOS sink at the midpoint,
mirrored 4:1 from a master fed from a resistor divider on vdd (sha = shin +
1.15 (0.4835 vdd - V_GS(master)), a resistor ratio times a level), sets
sha's rest at 0.702 / 0.684 / 0.681 / 0.733 / 0.710 V at tt / ss_cold /
ss_hot / ff_cold / ff_hot (signoff run of the channel with C1 at 17 units,
2026-12-24 17:06 UTC, schematic leaves with the extracted core). The level
table is applied at all five corners as rows of the project:
sha_room_pulse (lowest sha with 20 fC at 50 nA >= 0.30 V: 0.314 V at worst,
ss_cold) and sha_room_rest (vdd - sha >= 0.35 V: 396 mV at worst,
ss_cold). The price is the supply: out follows vdd at 0.36 to 0.40 V/V,
over the 0.2 V/V that the review of release 0.1 (RV5) asks (Attempts on
rows still unmet).

2. The plan's gain figure misses the 10 % limit
-----------------------------------------------

Gain goes as 1/C_MIM, so the kit's cap_bcs corner alone gives 1.111 against
gain_rise <= 1.10, and the plan forbade a compensating dependence. Half of
the tau1 lowpass capacitance is now NMOS gate capacitance, which does not
follow the MIM corner: at cap_bcs tau1 stretches against tau0 and takes
about 3.5 % of the peak. By hand 1/0.9 x 0.965 = 1.07 (at most 1.08 asked);
the signoff run of the channel (2026-12-24 17:06 UTC) gives gain_rise 1.082
and gain_fall 0.921, and a trial with tau1 all MIM 1.119 and 0.896 (Design
failures, item 94).

3. A lift resistor lowers Q to about 0.53
-----------------------------------------

A resistor from the midpoint to vss adds RT/Rlift to the damping term, so
Q = sqrt(C3/C2)/(2 + RT/Rlift), about 0.53 with the plan's values. The sink
that replaced the resistor has an output resistance much larger than the
arms, and C3 is trimmed with it in place. The shaper_q bench fits the AC
response from shin's current to sha (lift and C1 load included) up to 5 MHz:
Q = 0.686 to 0.693 over the five corners (the same run) (row shaper_q, 0.67 to 0.75, at
every corner since release 0.2).

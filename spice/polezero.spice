* polezero -- pole-zero capacitor C1 of digqpre
.subckt polezero pre shin
* 17 units of Cf's MIM unit for k = M3/M2 = 16: pre's step is Q over cf_eff, Cf with M2's junctions
* and the preamp's finite-gain share, so that one unit more brings C1/cf_eff near 16 with the same
* corner and sidewall term; the feedback's remainder, which M2 returns within the pulse on large
* charges, then stays small. Top plates at shin, the virtual ground
XC1 shin pre cap_cmim w=8.1u l=8.1u m=17
.ends polezero

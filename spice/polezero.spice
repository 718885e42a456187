* polezero -- pole-zero capacitor C1 of digqpre
.subckt polezero pre shin
XC1 shin pre cap_cmim w=8.1u l=8.1u m=16         ; k = 16 units of Cf's MIM unit: C1/Cf = k = M3/M2 with the same corner and sidewall term; top plates at shin, the virtual ground
.ends polezero

* polezero -- pole-zero capacitor C1 of digqpre
* C1 = k = 16 copies of Cf's MIM unit (cap_cmim 8.1u x 8.1u, ~100 fF) = 1.6 pF,
* so that C1/Cf = k = M3/M2 exactly (same unit, same corner and sidewall term).
* Ports:
*   pre   preamp output (bottom plates, driven node)
*   shin  shaper input, virtual ground at V(in) (top plates)
* No DC current.
.subckt polezero pre shin
XC1 shin pre cap_cmim w=8.1u l=8.1u m=16         ; k = 16 units of Cf's unit: C1/Cf = k
.ends polezero

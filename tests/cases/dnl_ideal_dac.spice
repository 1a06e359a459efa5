* Ideal DAC array for the dnl bench's known answers: bit k sinks wk units of 50 nA

.subckt dac_array B0 B1 B2 B3 B4 B5 B6 B7 IOUT IREF VSS
bsink IOUT VSS i = 50n * (w0 * u(v(B0) - 0.6) + w1 * u(v(B1) - 0.6) + w2 * u(v(B2) - 0.6)
+ + w3 * u(v(B3) - 0.6) + w4 * u(v(B4) - 0.6) + w5 * u(v(B5) - 0.6)
+ + w6 * u(v(B6) - 0.6) + w7 * u(v(B7) - 0.6))
rref IREF VSS 100k
.ends dac_array

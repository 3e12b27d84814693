# M1 attempt 1: input pair 30 x 5/0.75, sinks 2.4/0.75

The cycle-1 residue spread over the 20 mismatch samples was 7.8 mV sigma against the 4 mV of row
m1_residue_sigma (mismatch, tt). The op-amp's offset reaches the residue times the phase-2 noise
gain (C1 + C2 + Cx)/C2, and the lvt input pair's threshold mismatch dominates it.

| change | run | figure |
|---|---|---|
| pair 30 x 5/0.75, first-stage sinks 2.4/0.75 | opamp_ac operating point with mismatch, tt, 40 fixed seeds | phase-2 output offset 1.43 mV sigma, against 3.07 mV before |
| the same | opamp_ac, ff_cold | common-mode margin 52.6 deg, from the larger sink gates on VBN1 |
| MND 5 units on a 6-unit PMOS branch | opamp_ac, 4 corners | common-mode margin 63-74 deg |

Result: the offset fell by half, but the noise gain rose with the pair's gate capacitance, and
the attempt was carried on in attempt 2.

# M1 attempt 3: input pair 36 x 5/1, sinks 3.2/1

| change | run | figure |
|---|---|---|
| pair 36 x 5/1 (for the gain at the ends of the swing), first-stage sinks 3.2/1 | opamp_ac operating point with mismatch, tt, 40 fixed seeds | phase-2 output offset 1.19 mV sigma |
| the same, schematic core | mismatch, tt, 20 fixed seeds, a timed signoff run without the core's layout (CI clone of 40ff03b) | cycle-1 residue 4.37 mV sigma |
| the same, drawn | mismatch, tt, 20 fixed seeds, extracted core, CI runs of commits 548eed9 and 40ff03b | cycle-1 residue 5.57 mV sigma against 4 mV; worst code error 1 LSB, row mismatch met |

Result: kept for the gain, and the best figure of the three. Row m1_residue_sigma stays unmet and
on signoff/pending with 5.57 mV. A larger pair no longer lowers the residue spread, because its
gate capacitance raises the noise gain as fast as its offset falls. The locked mismatch row,
every code within +-1 LSB at transitions, is met.

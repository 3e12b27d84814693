# M1 attempt 2: input pair 45 x 5/0.75, sinks 3.2/1

| change | run | figure |
|---|---|---|
| pair 45 x 5/0.75, first-stage sinks 3.2/1 | opamp_ac operating point with mismatch, tt, 40 fixed seeds | phase-2 output offset 1.21 mV sigma |

Result: 15 % less offset for 50 % more pair width. The pair's gate capacitance adds to Cx and so
to the noise gain as fast as its offset falls. A standard-threshold pair with its body on S, tried
beside it, put the tail in triode at ss_cold (loop crossover 42 MHz against 66 MHz).

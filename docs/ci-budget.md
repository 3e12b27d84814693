# CI time budget (review R8)

CI (`.ci/run`, then `make test`: pytest and `signoff run signoff/midrac.toml`) must stay within
30 minutes on 8 cores, 14,400 core-seconds. `signoff run` runs the benches' runs side by side,
one ngspice thread each, up to the machine's cores.

## Measured cost of a simulated microsecond (the convert deck)

| run | simulated | wall time, one thread | core-s per us |
|---|---|---|---|
| convert, tt, schematic, the machine otherwise idle (`signoff sim ... convert --corner tt`) | 4.465 us | 288 s | 64.5 |
| convert, ss_cold / ss_hot / ff_cold, three runs side by side | 4.465 us | 354 / 325 / 354 s | 73-79 |
| convert, the four corners inside the CI run below, 8 runs side by side | 4.465 us | 366-398 s | 82-89 |

The whole converter costs 65-90 core-seconds per simulated microsecond with `method=gear klu
tmax=0.5n`, the higher figure when all 8 cores are busy (shared memory bandwidth). The plan's
review assumed ~50.

## The CI run

Measured on a clean clone with an empty HOME on this 8-core machine (`time .ci/run`), ending
SIGNOFF OPEN each time: commit 7fde0ef, 18 min 21 s wall, 130 min user CPU; commit 6d4b88b, 19 min
36 s, 131.5 min (other simulations shared the machine during both); commit 1ec072c, with the block
benches bias_op, mdac_ideal and logic_if added and the machine otherwise idle, **15 min 35 s wall,
113.5 min user CPU (~6,800 core-s)**. pytest and the logic build take seconds, the rest is
`signoff run`. Per-run wall times below are from the 7fde0ef run.

| bench | corners / samples | simulated per run | wall per run in CI | core-s |
|---|---|---|---|---|
| convert | 4 | 4.465 us | 366-398 s | 1,540 |
| mismatch (whole converter) | 20 samples at tt | 1.465 us | 103-122 s | 2,230 |
| startup (whole converter) | 4 | 4.065 us | 278-291 s | 1,150 |
| comp_timing (sub-ADC + clock generator) | 4 | ~0.6 us | 211-224 s | 860 |
| convert_6msps (whole converter) | 4 | 1.648 us | 153-198 s | 690 |
| tester (command: first-cycle path, one ngspice session) | 4 | 3.5 us | ~120-130 s (timed outside CI) | ~500 |
| residue (analog part, no logic) | 4 | 2.265 us | 81-105 s | 380 |
| stability (transient, then 8 AC runs) | 4 | 0.755 us | 67-108 s | 320 |
| opamp_settle, clkgen_edges, opamp_ac, ron_sweep, logic | 4, 4, 4, 2, 1 | short | 2-28 s | 200 |
| bias_op, mdac_ideal, logic_if (from 1ec072c; timed outside CI) | 4 each | short | seconds to ~1 min | < 300 |

Planned against measured simulated time per corner (architecture's budget): convert 5 us planned,
4.465 us run; convert_6msps 2 / 1.648; startup 3.5 / 4.065 (the supply ramp of 1 us, reset
release at 1.4 us, four conversions counted after 3 us); residue 2 / 2.265; tester 10 / 3.5
(the staircase of +-Vref/4 +-60 mV in 5 mV steps and two 8-step bisections, one decision a clock);
mismatch 20 x 1.2 / 20 x 1.465; model 4 (not built).

## Headroom

The last run took ~6,800 core-s, 47 % of the 14,400 core-s budget, and 15.6 of the 30 minutes (19.6 minutes when the machine was shared).
The parts still to come (the model bench, the drawn core's extracted runs, the logic's flow and
the planted faults, each of which reruns its row at every corner) must fit in the rest: a fault
aimed at the residue bench costs ~380 core-s, one aimed at convert ~1,540. A 2-core machine would
take ~65 minutes for today's run alone.

# CI cost budget (review R8, C2)

CI (`.ci/run`: the venv, pytest, then `signoff run` on every configuration in signoff/) must
finish within 120 minutes on a machine of 2 cores, 14,400 core-seconds, and the whole CI is held
to 12,000 core-s. A core-second is a second of CPU time (user + sys).

The budget is met with every analog block drawn and the reset-hold benches. The last whole CI, of
commit 1ac6135, took 9,500 + 102 = 9,602 core-s (26 min 11 s on 8 cores, about 80 min on 2),
against 12,000. The two reset-hold benches (startup_fast and startup_clock) add 1,096 core-s of it.
The rest of that run took about 1.3 times as long as the same decks in the run of 9581e38 (6,268
core-s), with the same figures at every corner, so on the machine as it was then the whole CI
would be about 7,100 core-s.

## The measured runs

Whole CI runs are `.ci/run` on a clean clone, on this project's machine (8 cores, 23 GB), under
`/usr/bin/time -v`, with an empty HOME. Commit 548eed9 had the drawn core and its two faults.
Commit 65c971a adds the model bench, the test mode read through DOUT, the logic's flow, the two
last faults and trtol 7 in the cosimulated decks (below). Commit 40ff03b mends the set-up of the
corrector fault and of the M1 row's records, and runs the same decks. Commit 2b4b410 caps the
converter decks' step at 0.2 ns (below). Commit 6cbfd61 shares the tester and model benches'
record reading and the logic benches' output checks, and runs the same decks. Commit 9581e38 has
every analog block drawn and extracted, signoff/subadc.toml, clkgen.toml and bias.toml, the
coupling rows and the offset shares (review M2). Commit 1ac6135 adds the reset-hold benches startup_fast and startup_clock
at four corners each. A run of commit bf998a6 before it failed one row,
r1_switch_settling, whose deck still named the comparator's schematic (6,042 + 72 = 6,114 core-s,
16 min 1 s).

| figure | commit 548eed9 | commit 65c971a | commit 40ff03b | commit 2b4b410 | commit 6cbfd61 | commit 9581e38 | commit 1ac6135 |
|---|---|---|---|---|---|---|---|
| wall time | 19 min 37 s (744 % of one core) | 18 min 52 s (627 %) | 18 min 49 s (615 %) | 13 min 29 s (598 %) | 16 min 14 s (596 %) | 16 min 30 s (633 %) | 26 min 11 s (611 %) |
| CPU time, user + sys | 8,681 + 76 = 8,757 core-s | 7,018 + 83 = 7,101 core-s | 6,875 + 81 = 6,956 core-s | 4,783 + 57 = 4,840 core-s | 5,743 + 67 = 5,810 core-s | 6,195 + 73 = 6,268 core-s | 9,500 + 102 = **9,602 core-s** |
| verdicts | core PASS, midrac OPEN | core PASS, midrac FAIL (the corrector fault's patch did not apply) | core PASS, midrac OPEN (only m1_residue_sigma, pending and out of reach), faults 3 of 3 | the same as 40ff03b | the same as 40ff03b | PASS on midrac, core, subadc, clkgen and bias; faults 4 of 4; pending empty | the same as 9581e38 |
| on 2 cores (CPU time / 2) | ~73 min | ~59 min | ~58 min | ~40 min | ~48 min | ~52 min | ~80 min |

The CPU time of a deck depends on the machine's state as well as on the deck: the runs of
2b4b410 and 6cbfd61 ran the same decks, with the same figures, in 4,840 and 5,810 core-s, so a
figure here is good to about 20 %.

## Cost per bench in the last run, of commit 1ac6135

Each row is the sum over a bench's runs of each run's time from its deck to its log's last write
(`python3 -m midrac.cicost build/signoff/midrac/spec build/signoff/core/spec
build/signoff/subadc/spec build/signoff/clkgen/spec build/signoff/bias/spec` in the CI clone).
Every simulation is one ngspice thread, so this is the run's CPU time within a few per cent. The
flow runs on two threads, so its line is wall time (its CPU time is about 1.5 times that). The
runs add up to 9,075 s against the 9,602 core-s of the whole CI, which also holds the venv,
pytest, the layouts' build, DRC, LVS and the faults. clkgen_edges and bias_op run in both
signoff/midrac.toml and their blocks' own configurations, and core_residue counts its 20 samples.

| bench | runs | core-s a run | core-s | in the run of 9581e38 | netlist |
|---|---|---|---|---|---|
| mismatch | 20 samples at tt | 65 | 1,304 | 1,181 | every analog block extracted |
| convert | 4 | 291 | 1,166 | 806 | every analog block extracted |
| startup | 4 | 227 | 909 | 679 | every analog block extracted |
| tester | 4 | 186 | 745 | 655 | every analog block extracted |
| stability | 4 | 147 | 587 | 382 | every analog block extracted |
| startup_fast | 4 | 146 | 583 | | every analog block extracted |
| startup_clock | 4 | 128 | 513 | | every analog block extracted |
| convert_6msps | 4 | 124 | 495 | 363 | every analog block extracted |
| residue | 4 | 122 | 487 | 332 | every analog block extracted |
| comp_timing | 3 (tt, ss_cold, ff_cold) | 154 | 463 | 328 | sub-ADC and clock generator extracted |
| model | 4 | 88 | 351 | 279 | every analog block extracted, then the model |
| core_residue (signoff/core.toml) | 4 corners and 20 samples | 14 | 348 | 200 | extracted core |
| clkgen_edges (midrac.toml and clkgen.toml) | 8 | 32 | 258 | 170 | extracted clock generator |
| subadc_threshold (signoff/subadc.toml) | 4 | 61 | 246 | 157 | extracted sub-ADC |
| mdac_ideal | 4 | 37 | 148 | 155 | schematic |
| opamp_settle | 4 | 33 | 132 | 111 | schematic, extracted bias |
| opamp_ac | 5 corners and 20 samples | 5 | 129 | 102 | schematic, extracted bias |
| flow | 1 | 100 (wall) | 100 | 71 | routed logic |
| logic_if | 4 | 15 | 60 | 43 | schematic |
| ron_sweep | 2 | 15 | 29 | 34 | schematic MDAC and CMFB, extracted sub-ADC |
| mdac_offset | 20 samples | 1 | 17 | 17 | schematic |
| opamp_noise, bias_op (both configurations), logic, coupling | 4, 8, 1, 2 | | 7 | 6 | extracted core and bias, Icarus, extractions |
| **all runs** | 170 | | **9,075** | 6,071 | |

The benches common to both runs took 7,979 s against 6,071, 1.31 times as long, with the same
figures at every corner (the datasheet's tables from both runs differ only in the two new rows),
so the difference is the machine's state. The faults took 229 s of wall time together (220 s in
signoff/midrac.toml, 9 s in signoff/core.toml): c2_one_unit_larger rebuilds and re-extracts the
drawn blocks and reruns the model bench at four corners, cc_wrong_node reruns opamp_ac at four
corners, corrector_weight_shifted reruns the logic bench, and array_via_missing
(signoff/core.toml) rebuilds the core's GDS and runs LVS.

## The same decks with the core on its schematic

To measure the cost before the layout, `signoff run` was timed on a copy of signoff/midrac.toml
without the drawn core's [[cell]] entry and without the faults, in the CI clone of 2b4b410, so
that every deck simulates the core's schematic. It took 4,436 + 49 = 4,485 core-s (10 min 10 s on
8 cores), against the target of 6,000, without the venv, pytest and signoff/core.toml. In the
CI run of 2b4b410, on the machine in the same state, all that was not a bench's run (the venv,
pytest, the layout's build, DRC, LVS and the faults) took 4,840 - 4,502 = 338 core-s, so with them
it stays under 4,900. Scaled by the 20 % between the runs of 2b4b410 and 6cbfd61 it would be about
5,900, still under 6,000. Those decks hold the model bench (221 core-s here) and the flow (83 s of
wall time), which the step before the layout did not have, so the target holds with them. The
run ended SIGNOFF FAIL only on m1_residue_sigma: the copy's name is not midrac, so the row's
pending entry did not cover it.

In the same run the cycle-1 residue spread of row m1_residue_sigma was 4.37 mV sigma on the
schematic, against 5.57 mV on the extracted core.

An earlier run of the same kind, in the CI clone of 40ff03b (before the step cap), took 6,220 +
72 = 6,291 core-s (14 min 2 s), over the 6,000 core-s target; in it m1_residue_sigma was 4.37 mV
on the schematic.

## Step at most 0.2 ns in the converter decks

Commit 2b4b410 caps ngspice's step at 0.2 ns, with `tran`'s fourth argument, in convert,
convert_6msps, startup, mismatch, residue, the stability deck's transients and the decks that
the tester and model benches write. Before, the cap was the `tran` output step of 0.1 ns: the
`.option tmax=0.5n` that these decks held is no ngspice option and did nothing (a test RC deck
took the same 251 points with tmax=0.01n as without it), and it is gone. Side by side, on
mismatch sample 1 at tt, the cap took 46.1 CPU s to 36.2 s (13,582 accepted points to 8,052).

The proof is the CI run of 2b4b410 against that of 40ff03b, every figure at every corner
(extracted core):

| bench | compared | result |
|---|---|---|
| convert | 16 codes and power at 4 corners | the same codes; power within 0.06 % |
| convert_6msps | 8 codes at 4 corners | the same codes |
| startup | 4 codes at 4 corners | the same codes |
| residue | 40 residue errors at 4 corners | within 0.089 mV (ff_cold; 0.036 mV at tt); max_err_mv 2.879 to 2.843 mV at tt, 3.110 to 3.125 at ff_cold; the phase-1 held error within 0.19 mV |
| mismatch | 80 codes and cycle-1 residues, 20 samples at tt | 79 codes the same; residues within 0.074 mV and offsets within 0.036 mV; m1_residue_sigma 5.568 to 5.572 mV. Sample 19's input 01 (18.75 mV) gave 32, the right code, where it gave 31, with its cycle-1 residue 0.004 mV apart: that conversion lies on its code transition to within the simulator's accuracy |
| stability | margins and settled levels at 4 corners | margins within 0.02 deg (loop_pm at ss_cold 58.275 to 58.292), output common mode within 0.19 mV |
| tester | the transistors' thresholds at 4 corners | the same at tt and ss_cold, within 0.001 mV at ff_cold; at ss_hot the bisection moved by one and two of its 0.47 mV steps (max_err_mv 2.265 to 2.734 mV, against 10) |
| model | the fit and the tone at 4 corners | model_sndr within 0.024 dB, model_residue within 0.011 mV |

## trtol in the cosimulated decks

ngspice drops its truncation-error factor trtol from 7 to 1 once a circuit holds XSPICE devices,
which the cosimulated logic's bridges are. The cosimulated decks (convert, convert_6msps,
startup, mismatch, logic_if and the tester's deck) set it back to 7 (`set xtrtol=7`). On single
runs against the CI run of 548eed9 the codes were the same (convert at tt and ff_cold, startup at
tt, mismatch samples 1 to 3), the mismatch residues and offsets moved by 0.012 mV at most, power
at tt by 0.03 %, and the tester's bisection by one step of 0.47 mV. Convert at tt took 208 s
against 396 s.

The simulated netlist of the drawn core is Magic's extraction with each set of parallel fingers
merged into one device (midrac/netlist.py): 603 devices become 102, and the converter decks run
about twice as fast as on the unmerged extraction (residue at tt: 98 CPU s against 224 s, with
the same residue errors within 0.01 mV).

## Cuts made before the layout, and their proof

Each change was proved on single-bench runs of the schematic (commit 018e1f8 against fc5fde5),
side by side on this machine. Summed over single-bench runs at tt, they took the benches of that
time from 8,840 to 6,540 core-s.

| change | benches | proof |
|---|---|---|
| reltol 2e-3 (default 1e-3) | convert, convert_6msps, startup, mismatch, residue, tester | the same codes (convert at tt and ss_cold, the others at tt); residue's 40 errors within 0.02 mV of reltol 1e-3 and every D the same at tt and ss_cold; tester's thresholds the same at tt (2.265 mV) and ss_cold (2.735 mV) |
| RST_N released at the 2nd clock edge and the first conversion sampled 3 periods in (were the 7th edge and 8 periods), with X, the outputs and CMC preset by .ic as in residue | convert, convert_6msps, mismatch | the same codes (convert at tt and ss_cold, convert_6msps at tt, mismatch samples 1 and 2); mismatch's cycle-1 residues within 0.04 mV; power_mw 1.8267 and 1.8265 mW at tt |
| comp_timing's bisection steps at most 50 ps (were 10 ps) | comp_timing | every printed figure the same at tt, ss_cold and ff_cold |
| comp_timing's rows at tt, ss_cold and ff_cold, with the reason in signoff/midrac.toml | comp_timing | at ss_hot every figure lies inside the other three corners: threshold_err_mv 0.024, r7_margin_ns 5.13, kickback_mv 0.202, kick_settle_mv 0.010 |

Before and after, bench by bench:

| bench | corner | CPU s before | CPU s after | figure before | figure after |
|---|---|---|---|---|---|
| convert | tt | 372 | 304 | 0 LSB, codes 0 4 8 ... 58 62 | 0 LSB, the same 16 codes |
| convert | ss_cold | 354 (not paired) | 284 (not paired) | 0 LSB, codes 0 4 8 ... 58 62 | 0 LSB, the same 16 codes |
| residue | tt | 105 | 80 | 0.376 mV | 0.388 mV |
| residue | ss_cold | 98 | 78 | 0.167 mV | 0.168 mV |
| mismatch | tt, 2 samples | 231 | 160 | codes 32 32 16 16 and 31 31 15 15 | the same |
| startup | tt | 325 | 272 | codes 7 55 23 39 | the same |
| convert_6msps | tt | 202 | 148 | 0 LSB, 8 codes | the same |
| comp_timing | tt | 298 | 147 | threshold_err_mv 0.122, r7_margin_ns 3.75 | the same |
| tester | tt | 156 (not paired) | 136 (not paired) | max_err_mv 2.265 | 2.265 |
| tester | ss_cold | 195 (not paired) | 145 (not paired) | max_err_mv 2.735 | 2.735 |

Tried and not kept:

- A step limit of 0.5, 1 or 2 ns (the fourth argument of `tran`). In residue at tt, P3 then fell
  before P1E, because the clock generator's FIRST_L latch moved in phase 1, which the 0.1 ns step
  does not show and clkgen_edges does not show with a 20 ps step. With 1 and 2 ns the residue
  error was 38 and 48 mV. The decks keep 0.2 ns (above).
- A step limit of 0.3 ns: on mismatch sample 1 at tt, 25 % less CPU than 0.1 ns against 19 % for
  0.2 ns in the same side-by-side set, residues within 0.03 mV; too little more for a step closer
  to the 0.5 ns that fails.
- `.option bypass=1` (ngspice skips a device's evaluation when its voltages hardly move): on
  mismatch sample 1 at tt, 12 % less CPU, but the cycle-1 residues moved by up to 4.3 mV (6.377 to
  2.037 mV) and a code changed.
- `method=trap`, and abstol 1e-10 with vntol 1e-5: no saving in residue at tt.
- reltol 2e-3 in stability: the phase margins moved by 0.1 deg, but the settled output common
  mode moved by 9 mV (796.3 to 787.3 mV at tt), so stability keeps reltol 1e-3.
- reltol 4e-3: the same codes in convert at tt and ss_cold and residue errors within 0.04 mV,
  but no clear saving on convert at tt (276 s alone against 304 s) and no runs of the other
  benches yet.

## The logic's flow

The flow bench (`tclsh flow/flow.tcl`, also `make flow`) takes the logic through the stock
OpenROAD flow on two threads. One whole run of the bench (`signoff sim signoff/midrac.toml flow
--corner tt -j 1` under `/usr/bin/time -v`, commit 0507911) took 107 s of wall time and 156
core-s (144 user and 12 sys), for 65 cells. A second run at commit d67fc41 gave the same figures
in 90 s and 128 core-s, so the cost of a run is good to about 20 %.

| step | wall time | core-s |
|---|---|---|
| synthesis, floorplan, placement, clock tree (13 tool runs) | 22 s | 22 |
| global routing | 26 s | 49 |
| detailed routing | 29 s | 53 |
| fill, final report with extraction, measurement | 8 s | 8 |
| make between the tool runs, and signoff | 22 s | 24 |

Most of the routing time is the pin access analysis, which the global and the detailed router
each run (20 to 24 s of wall time and 39 to 48 core-s each). Run alone on the design after its
clock tree, pin access took 21 s with the routing layers limited to met1-met3 against 24 s
without, within the spread between runs, so no setting of the flow was changed for cost. The
flow stops after its final report and writes no GDS, which nothing reads.

## Planned

The whole CI of 1ac6135, 9,602 core-s, holds every part of the specification with every analog
block drawn, and the reset-hold rows. The largest items are the mismatch row (20 samples of the
whole converter on the extraction, review S6) and the converter decks at four corners. About
2,400 core-s of the 12,000 are left at that run's machine speed, and about 4,900 at the speed of
the run of 9581e38.

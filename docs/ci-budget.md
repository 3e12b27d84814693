# CI cost budget (review R8, C2)

CI (`.ci/run`: the venv, pytest, then `signoff run` on signoff/core.toml and signoff/midrac.toml)
must finish within 120 minutes on a machine of 2 cores, 14,400 core-seconds, and the whole CI is
held to 12,000 core-s. For this step the targets were 6,000 core-s before the drawn core and
8,000 core-s with it and its faults. A core-second is a second of CPU time (user + sys).

## The measured runs

Whole CI runs are `.ci/run` on a clean clone, on this project's machine (8 cores, 23 GB), under
`/usr/bin/time -v`, with an empty HOME. Commit 548eed9 had the drawn core and its two faults.
Commit 65c971a adds the model bench, the test mode read through DOUT, the logic's flow, the two
last faults and trtol 7 in the cosimulated decks (below). Commit 40ff03b mends the set-up of the
corrector fault and of the M1 row's records, and runs the same decks.

| figure | commit d11dcb0 | commit 548eed9 | commit 65c971a | commit 40ff03b |
|---|---|---|---|---|
| wall time | 18 min 58 s (717 % of one core) | 19 min 37 s (744 %) | 18 min 52 s (627 %) | 18 min 49 s (615 %) |
| CPU time, user + sys | 8,102 + 71 = 8,173 core-s | 8,681 + 76 = 8,757 core-s | 7,018 + 83 = 7,101 core-s | 6,875 + 81 = **6,956 core-s** |
| verdicts | core PASS, midrac OPEN | core PASS, midrac OPEN | core PASS, midrac FAIL (the corrector fault's patch did not apply) | core PASS, midrac OPEN (only m1_residue_sigma, pending and out of reach), faults 3 of 3 |
| on 2 cores (CPU time / 2) | ~68 min | ~73 min | ~59 min | ~58 min |

A run of commit d429897 between them (7,663 core-s, 19 min 48 s) failed on the same fault's exit
status and on the M1 records (docs/failures.md). The run of 40ff03b is within the 12,000 core-s of the whole CI and within the 8,000 core-s that
the drawn core and its faults were held to. The same decks can differ by about 7 % between runs
(548eed9 against d11dcb0), so a figure of one run is good to a few hundred core-s. Before the
drawn core the decks cost 6,540 core-s summed over single-bench runs on the schematic. No whole
run of that state was made, so the 6,000 core-s target before the layout is not shown, and by
that sum it is missed by about 9 %.

## Cost per bench in the run of commit 40ff03b

Each row is the sum over a bench's runs of each run's time from its deck to its log's last
write (`python3 -m midrac.cicost build/signoff/midrac/spec build/signoff/core/spec` in the CI
clone). Every simulation is one ngspice thread, so this is the run's CPU time within a few per
cent. The flow runs on two threads, so its line is wall time (its CPU time is about 1.5 times
that). The runs add up to 6,442 s against the 6,956 core-s of the whole CI, which also holds the
venv, pytest, the layout's build, DRC, LVS and the faults.

| bench | runs | core-s a run | core-s | in the run of 548eed9 | netlist |
|---|---|---|---|---|---|
| mismatch | 20 samples at tt | 64 | 1,280 | 2,222 | extracted core |
| convert | 4 | 225 | 900 | 1,585 | extracted core |
| startup | 4 | 205 | 820 | 1,297 | extracted core |
| tester | 4 | 201 | 804 | 766 | extracted core |
| stability | 4 | 121 | 483 | 568 | extracted core |
| residue | 4 | 104 | 416 | 461 | extracted core |
| convert_6msps | 4 | 102 | 408 | 770 | extracted core |
| comp_timing | 3 (tt, ss_cold, ff_cold) | 123 | 370 | 410 | schematic |
| model | 4 | 79 | 316 | | extracted core, then the model |
| opamp_settle | 4 | 38 | 151 | 140 | schematic |
| mdac_ideal | 4 | 36 | 143 | 160 | schematic |
| clkgen_edges | 4 | 25 | 100 | 109 | schematic |
| flow | 1 | 93 (wall) | 93 | | routed logic |
| core_residue (signoff/core.toml) | 4 | 15 | 58 | 54 | extracted core |
| logic_if | 4 | 14 | 55 | 74 | schematic |
| opamp_ac | 5 (4 corners and the crossing ff, 85 C, 1.62 V) | 6 | 32 | 38 | schematic |
| ron_sweep, opamp_noise, bias_op, logic | 2, 4, 4, 1 | | 13 | 13 | schematic, extracted core, Icarus |
| **all runs** | 88 | | **6,442** | 8,666 | |

The faults took 231 s of wall time together: c2_one_unit_larger rebuilds and re-extracts the
core and reruns the model bench at four corners, cc_wrong_node reruns opamp_ac at four corners,
corrector_weight_shifted reruns the logic bench, and array_via_missing (signoff/core.toml)
rebuilds the GDS and runs LVS.

## The same decks with the core on its schematic

To measure the cost before the layout, `signoff run` was timed on a copy of signoff/midrac.toml
without the drawn core's [[cell]] entry and without the faults, in the CI clone of 40ff03b, so
that every deck simulates the core's schematic. It took 6,220 + 72 = 6,291 core-s (14 min 2 s on
8 cores), without the venv, pytest and signoff/core.toml. Those decks hold the model bench (306
core-s here) and the flow (about 90), which the step before the layout did not have, and the
tester through DOUT, which it read at the sub-ADC. Without the model and the flow the decks
would take about 5,900 core-s, an estimate by subtraction, not a run. So the 6,000 core-s target
before the layout is met by that estimate and missed by the measured run of today's decks.

In the same run the cycle-1 residue spread of row m1_residue_sigma was 4.37 mV sigma on the
schematic, against 5.57 mV on the extracted core.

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
  error was 38 and 48 mV. Note that the largest step of these decks is the `tran` output step of
  0.1 ns: `.option tmax=0.5n` does not raise it.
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

The whole CI of 40ff03b, 6,956 core-s, holds every part of the specification. The largest items
are the mismatch row (20 samples of the whole converter on the extraction, review S6) and the
converter decks at four corners. About 5,000 core-s of the 12,000 are left for further rows.

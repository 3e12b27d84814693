# CI cost budget (review R8, C2)

CI (`.ci/run`: the venv, pytest, then `signoff run` on signoff/core.toml and signoff/midrac.toml)
must finish within 120 minutes on a machine of 2 cores, 14,400 core-seconds, and the whole CI is
held to 12,000 core-s. For this step the targets were 6,000 core-s before the drawn core and
8,000 core-s with it and its faults. A core-second is a second of CPU time (user + sys).

## The measured runs

Two whole CI runs: `.ci/run` on a clean clone, on this project's machine (8 cores, 23 GB), under
`/usr/bin/time -v`, with an empty HOME. Commit 548eed9 differs from d11dcb0 by comp_timing at the
default reltol and by when midrac.convert reads the residue (no simulation change).

| figure | commit d11dcb0 | commit 548eed9 |
|---|---|---|
| wall time | 18 min 58 s (717 % of one core) | 19 min 37 s (744 %) |
| CPU time, user + sys | 8,102 + 71 = 8,173 core-s | 8,681 + 76 = **8,757 core-s** |
| verdicts | core PASS, midrac OPEN | core PASS, midrac OPEN (every failing row on signoff/pending) |
| on 2 cores (CPU time / 2) | ~68 min | ~73 min |

Both miss the 8,000 core-s target, by 2 and 9 %. The same decks took 7 % more CPU in the second
run (convert 396 s a run against 338, stability 142 against 116), while comp_timing took 168 s
less, so a figure of one run is good to a few hundred core-s. Before the drawn core the same
decks cost 6,540 core-s summed over single-bench runs on the schematic (below); no whole CI run
was made of that state, so the 6,000 core-s target before the layout is not shown, and by that
sum it is missed by about 9 %.

## Cost per bench in the run of commit 548eed9

Each row is the sum over a bench's runs of each run's time from its deck to its log's last
write (`python3 -m midrac.cicost build/signoff/midrac/spec build/signoff/core/spec` in the CI
clone). Every run is one ngspice thread, and the runs never outnumbered the cores, so this is the
run's CPU time within a few per cent: the runs add up to 8,666 s against the 8,757 core-s of the
whole CI, which also holds the venv, pytest, the layout's build, DRC, LVS and the faults.

| bench | runs | core-s a run | core-s | netlist |
|---|---|---|---|---|
| mismatch | 20 samples at tt | 111 | 2,222 | extracted core |
| convert | 4 | 396 | 1,585 | extracted core |
| startup | 4 | 324 | 1,297 | extracted core |
| convert_6msps | 4 | 193 | 770 | extracted core |
| tester | 4 | 191 | 766 | extracted core |
| stability | 4 | 142 | 568 | extracted core |
| residue | 4 | 115 | 461 | extracted core |
| comp_timing | 3 (tt, ss_cold, ff_cold) | 137 | 410 | schematic |
| mdac_ideal | 4 | 40 | 160 | schematic |
| opamp_settle | 4 | 35 | 140 | schematic |
| clkgen_edges | 4 | 27 | 109 | schematic |
| logic_if | 4 | 19 | 74 | schematic |
| core_residue (signoff/core.toml) | 4 | 14 | 54 | extracted core |
| opamp_ac | 5 (4 corners and the crossing ff, 85 C, 1.62 V) | 8 | 38 | schematic |
| ron_sweep | 2 | 3 | 7 | schematic |
| opamp_noise | 4 | 1 | 4 | extracted core |
| bias_op, logic | 4, 1 | 0, 1 | 2 | schematic, Icarus |
| **all runs** | 83 | | **8,666** | |

The faults cost little: cc_wrong_node reruns opamp_ac at four corners, and array_via_missing
rebuilds the GDS and runs LVS (together under 30 s).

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

The parts still to come, in core-s, estimated from single-bench runs:

| part | estimate |
|---|---|
| today's CI (measured above) | 8,757 |
| the model bench at 4 corners (measured on single runs: tt 77 and 89 in two runs, ss_cold 84, ff_cold 107, ss_hot 86 core-s) | ~366 |
| the logic's flow (OpenROAD, two threads), measured on one run below | 156 |
| the test mode: the tester reading DOUT, one decision pair a clock (review S1): 3.50 us a corner at 176-216 core-s (single runs at tt, ss_cold, ff_cold), against 191 a run measured above | ~+50 |
| faults: MDAC capacitor one unit larger (the model bench again at 4 corners, ~370, and the core's layout rebuilt), corrector weight (logic bench) | ~400 |
| **whole CI** | **~9,750 to 10,050** |

That stays within the 12,000 core-s. After the first run, comp_timing went to the default reltol
(1e-3; it had 1e-4): against the first run its thresholds moved by one bisection step at most
(threshold_err_mv 0.17 against 0.219 at ff_cold), r7_margin_ns by 0.01 ns and the kickback by
0.001 mV, and its cost fell from 578 to 410 core-s. Setting reltol, vntol and abstol to their
defaults voided mdac_ideal ("timestep too small" at three corners) and saved nothing in
opamp_settle, so neither was kept. The largest single item is the mismatch row (20 samples of
the whole converter on the extraction, review S6); the next cut to look at is its deck, which
holds four conversions and the output latency, and the startup deck, which must hold the 1 us
ramp and 2 us after it.


# CI time budget (review R8)

CI (`.ci/run`, then `make test`: pytest and `signoff run signoff/midrac.toml`) must stay within
30 minutes on 8 cores, 14,400 core-seconds. Today's rows should come to 6,000 core-s or less,
and the whole CI with the parts still to come to 12,000 core-s or less. `signoff run` runs the
benches' runs side by side, one ngspice thread each, up to the machine's 8 cores. A core-second
here is a second of CPU time (user + sys).

## How the figures were measured

Each bench was run at one corner on this 8-core machine, which other work shared, with

    /usr/bin/time -f "%U %S %e" signoff sim signoff/midrac.toml BENCH --corner tt -j 1 --out build/run/BENCH

and never more than two runs at once. Mismatch was run with `--samples 2` and its time halved.
The CPU time of one run moves by up to ~25 % with the load of the machine (convert at tt: 322 s
alone, 372 s beside another convert run), so each before and after pair of the large benches ran
side by side. Before is the decks of commit fc5fde5, after those of commit 018e1f8 (tester:
commit 70a9ee7), all on the schematic netlists.

## Cost per bench

Every figure below is from single-bench runs at tt on the schematic, not from a whole CI run.
The whole CI run of commit 1ec072c took ~11,700 core-s, 1.32 times the 8,840 core-s that the
single-bench runs add up to, because 8 runs side by side share the memory bandwidth.

| bench | runs in CI | CPU s a run, before | CPU s a run, after | core-s before | core-s after |
|---|---|---|---|---|---|
| convert | 4 corners | 372 | 304 | 1,488 | 1,215 |
| mismatch | 20 samples at tt | 115 | 80 | 2,306 | 1,602 |
| startup | 4 | 325 | 272 | 1,298 | 1,089 |
| comp_timing | 4, after 3 (tt, ss_cold, ff_cold) | 298 | 147 (163 at ss_cold, 167 at ff_cold) | 1,190 | 476 |
| convert_6msps | 4 | 202 | 148 | 809 | 590 |
| tester | 4 | 156 | 136 | 626 | 542 |
| residue | 4 | 105 | 80 | 422 | 320 |
| stability | 4 | 75 | 75 | 300 | 300 |
| opamp_settle | 4 | 29.0 | 29.0 | 116 | 116 |
| mdac_ideal | 4 | 24.5 | 24.5 | 98 | 98 |
| clkgen_edges | 4 | 23.0 | 23.0 | 92 | 92 |
| logic_if | 4 | 16.1 | 16.1 | 64 | 64 |
| opamp_ac | 4 | 3.3 | 3.3 | 13 | 13 |
| ron_sweep | 2 | 3.5 | 3.5 | 7 | 7 |
| bias_op | 4 | 1.4 | 1.4 | 5 | 5 |
| opamp_noise (new) | 4 | | 2.3 | | 9 |
| logic, pytest | 1 each | 1.7 | 1.7 | 2 | 2 |
| **sum of single-bench runs** | | | | **8,840** | **6,540** |
| times 1.32 for 8 runs side by side (estimate) | | | | 11,700 | ~8,660 |

These runs made the figures (build/run/ of this machine, tt, schematic):

| bench | before | after |
|---|---|---|
| convert, mismatch (samples 1 and 2), startup, convert_6msps, comp_timing | each beside its after run | each beside its before run |
| residue | beside residue with reltol 2e-3 | beside residue at ss_cold |
| comp_timing at ss_cold and ff_cold, tester | beside other benches | beside other benches |
| the other benches | beside other benches | unchanged decks |

## What was changed, and its proof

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

## The CI run

The sum of today's single-bench runs fell from 8,840 to 6,540 core-s (26 %). With the same
factor for 8 runs side by side, the whole CI comes to ~8,660 core-s. This is above the
6,000 core-s asked for. No whole CI run has been made on these decks yet, so every figure on
this page comes from single-bench runs.

No cut is left that keeps every row as strong as it is. Mismatch (20 samples) and the converter
benches at four corners are locked rows, and the converter decks are now only as long as their
inputs and the output latency need.

## Planned

Rough core-s of the parts still to come, as single-bench runs and times 1.32:

| part | estimate, single-bench core-s | times 1.32 |
|---|---|---|
| extracted core: the converter benches (5,660 core-s today) at ~1.3 times their schematic cost | +1,700 | +2,240 |
| the core's own configuration (signoff/core.toml: core_residue at 4 corners, LVS) | ~450 | ~590 |
| faults, each rerunning its row at every corner: Miller capacitor (opamp_ac), missing array via (LVS), corrector weight (logic bench), MDAC capacitor (model rows) | ~500 | ~660 |
| the model: block-run fits at 4 corners and its tone bench | ~450 | ~590 |
| the logic's flow (OpenROAD, one thread) | ~500 | ~500 |
| **planned parts** | **~3,600** | **~4,580** |

With today's ~8,660 core-s the whole CI comes to ~13,200 core-s, inside the 14,400 core-s
budget but above the 12,000 core-s planned. The factor of 1.3 for the extracted core is a guess:
one run of convert at tt on the extracted core took 291 CPU s, against 304 s on the schematic, and
if that holds for every converter bench the whole CI comes to ~11,000 core-s.

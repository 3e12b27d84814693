# Midrac review table

The plan review's findings R1..R9 (the plan's design-review notes) and the cases of the second
review of the plan (I1, I2), each with the test or run that shows it in this project, its result and
the corner. Rows marked "signoff row" are rows of signoff/midrac.toml (or of a drawn block's
configuration, where named), judged by `signoff run` in CI at the corners named there; the figures
below name the run that made them. Rows R1..R9, I1 and I2 were first shown on the schematic. Since
every analog block is drawn, every converter bench (convert, convert_6msps, startup, startup_fast,
startup_clock, mismatch, residue, stability, tester, model) and the noise estimate (opamp_noise)
simulate the core, sub-ADC, clock generator and bias from their extractions, and so do the block
benches of those blocks (comp_timing, clkgen_edges, bias_op, and the comparators' switches in
ron_sweep). The op-amp, CMFB and MDAC benches (opamp_ac, opamp_settle, mdac_ideal, mdac_offset,
the MDAC and CMFB switches of ron_sweep) and logic_if run on their schematics. The tables below add
the reviews of the corners, the mismatch margin, CI cost and the drawn core (C1, M1, C2, S1..S8),
of the drawn blocks (D1, L1, M2), and the reset hold (H1). No row is unmet. The power-down and
rate-scaled modes (D2..D7) are not built yet: signoff/pending lists them, and their rows are open
in the last table.

| id | finding | test or run | result | corner |
|---|---|---|---|---|
| R1 | signal TGs off near mid-rail at the slow corners | benches/ron_sweep.sp: Ron of every switch kind over 0.4-1.2 V, and the time constant each sets against its budget (signoff row r1_switch_settling, tau_over_budget < 1) | tau_over_budget 0.836 at ss_cold (worst: the cycles-2-5 sampling path, 1.86 ns of 2.23), 0.734 at ss_hot (YP->VCMI in the phase-2 loop); every switch conducts over its range; the CMFB switches failed first (5.9 ns) and were widened (docs/failures.md) | ss_cold, ss_hot (1.62 V) |
| R2 | FIRST moving at the end of phase 1 glitches P3 and P1I | benches/clkgen_edges.sp: edge order P1C < P1E < P1 < P2 at every edge, FIRST_L edges inside phase 1 (signoff rows r2_edge_order, r2_first_quiet, clk_gap_min, clk_gap_max) | order_ok = 1, first_l_moves_in_p1 = 0 at all four; gap_min 0.81 / 1.15 / 1.26 / 0.59 ns, gap_max 0.87 / 1.22 / 1.33 / 0.64 ns, with each phase line loaded as in the drawn converter and the clock generator extracted (CI run of commit 9581e38) | tt / ss_hot / ss_cold / ff_cold |
| R3 | static RST_N leaves the cosimulated logic unknown | every cosimulated deck (convert, convert_6msps, startup, mismatch) holds RST_N low from t = 0 and counts only conversions sampled after its release; FIRST starts in its reset state through an inverting kit cell; the decoder refuses a DOUT level between the logic thresholds (tests/test_codes.py, tests/test_convert.py::test_dout_between_thresholds_fails); Icarus reset test (logic.unknown_outputs, locked row logic_reset); benches/logic_if.sp: FIRST high and DOUT low at the operating point, no DOUT sample between the thresholds, five codes from reset (signoff rows logic_if_reset_state, logic_if_dout_reset, logic_if_levels, logic_if_codes) | convert from reset: 16 of 16 codes exact at tt, ss_hot and ss_cold, 15 of 16 at ff_cold with one 1 LSB error inside the row (CI run of commit 548eed9, extracted core); unknown_outputs = 0 (Icarus); logic_if: FIRST = 1 and DOUT = 0 at the operating point, no mid-level sample, 5 of 5 codes right | tt, ss_hot, ss_cold, ff_cold (Icarus: no corner) |
| R4 | the stability deck's operating point undefined, its load incomplete | benches/stability.sp: the analog part (midrac_analog: bias, the drawn core extracted, sub-ADC, clock generator) held in phase, with the loop probe between the op-amp's pins and the core's output nets; floating nodes set from a settled transient of the same deck through >= 1 Tohm; prints the AC-point-to-transient difference (signoff rows r4_op_point_phi2, r4_op_point_phi1, <= 10 mV); branch currents print in benches/opamp_ac.sp | AC point within 0.11 mV of the settled transient at every corner (worst ss_hot); loop_pm 57.7-72.4 deg, hold_pm 58.8-66.2 deg, every analog block extracted (CI run of commit 9581e38). The stability deck's operating points converge through ngspice's transient fallback (a signoff note), which the R4 comparison covers | tt, ss_hot, ss_cold, ff_cold |
| R5 | residue budget closed only at typical | benches/residue.sp at +-full scale, +-Vref/4 +-1 mV and mid-scale, cycle 1 and later cycles (locked row residue); op-amp gain across the swing: benches/opamp_ac.sp (a0_lo_db, a0_hi_db) | max_err_mv 1.84 / 1.46-1.90 mV (tt / over the corners) against 6 mV, every analog block extracted, over 40 phases 2 of eight conversions (2.88 mV at tt on the extracted core alone before its coupling was balanced); op-amp gain at the ends of the swing 76.8 dB at worst (ss_hot, schematic), loop crossover 75.3 MHz at ss_hot against 66 MHz (CI run of commit 9581e38) | tt, ss_hot, ss_cold, ff_cold |
| R6 | cycle 1's phase 2 starts from the last conversion's residue | benches/residue.sp: full-scale conversions of opposite signs back to back, op-amp reset in P3 | cycle-1 residue of a full-scale conversion after one of the opposite sign: -0.97 mV (+FS after -FS) and +2.88 mV (-FS after +FS) at tt, extracted core (CI run of commit 548eed9); inside max_err_mv at every corner | tt, ss_hot, ss_cold, ff_cold |
| R7 | the decision reaches the DAC after phase 2 begins | benches/comp_timing.sp at every corner: strobe to select at 1 mV overdrive against lead + gap - 0.5 ns, both measured on the real clock generator (signoff row r7_strobe_to_select, r7_margin_ns >= 0) | r7_margin_ns 2.72 at ss_cold, 3.26 / 2.37 ns at tt / ff_cold, with the sub-ADC and clock generator extracted (strobe to decision 3.81 ns at ss_cold, about twice the schematic's, docs/failures.md) (CI run of commit 9581e38) | tt, ss_cold, ff_cold (R7 names ss_cold) |
| R8 | CI time does not close as planned | docs/ci-budget.md: core-seconds of each bench from a whole CI run | 9,602 core-s, 26 min 11 s on 8 cores (~80 min on 2), CI run of commit 1ac6135 with every analog block drawn and extracted and the reset-hold benches, against 12,000 (6,268 core-s in the run of 9581e38 without those benches, whose common decks took 1.31 times as long in the later run; 5,810 core-s in the run of 6cbfd61, before the blocks were drawn); see C2 | all |
| R9 | a single interstage gain cannot agree within 3 mV | the model bench (midrac/model_bench.py): one transient of the analog part with FIRST held high (benches/model_residue.sp, extracted core), Vres = Gs Vin - Gd D Vref + Vo fitted by least squares at 9 inputs (3 at each D), slew rate and time constant from the phase-2 waveforms, agreement at 8 other inputs (locked row model_residue) | met: residue_err_mv 0.098 mV at tt, 0.025-0.100 mV over the corners, against 3 mV (CI run of commit 40ff03b); Gs 1.9962-1.9974 and Gd 0.9986-0.9992 on single runs of the model bench, so one gain would differ from the other by ~0.07 % | tt, ss_hot, ss_cold, ff_cold |
| I1 | I and Q converters can leave reset one clock apart | RST_N release window (README, midrac_logic: CLK high, 2 ns after its rise to 5 ns before its fall); tb/midrac_pair_tb.sv: two instances, clocks 0.5 ns apart either way, every release time in the window (signoff row i1_pair_release) | held for the plan, fixed: pair_mismatches = 0 inside the window; outside_window_mismatches = 12 for a release between the two instances' edges, which is why the window is stated | Icarus (no corner) |
| I2 | a passive CMFB cannot set the common mode of both stages | benches/opamp_settle.sp: 2 uA of tail-sink imbalance into each first-stage node (signoff rows i2_cmfb_stage1 <= 10 mV, i2_cmfb_out_cm_min/max 0.8 V +-30 mV) | held for the plan, fixed by an inverting, statically biased branch (MNC, MND) from CMC to the first-stage sinks, one loop for both stages: first-stage CM moves 0.16-0.28 mV, output CM 0.776-0.802 V over the four corners (0.229 mV, 0.780 V at tt; CI run of commit 548eed9, schematic); the branch's pole is inside the stability deck's common-mode loops (phase margins above) | tt, ss_hot, ss_cold, ff_cold |

## Review of the corners, the mismatch margin, CI cost and the drawn core

| id | finding | test or run | result | corner |
|---|---|---|---|---|
| C1 | op-amp gain 57.3 dB at the ends of the swing at the crossing ff, 85 C, 1.62 V | benches/opamp_ac.sp at ff_cold with temp 85 C and vdd 1.62 V (signoff rows c1_gain_low_swing_ff_hot, c1_gain_high_swing_ff_hot, >= 65 dB); the other crossings in docs/crossings.md | met: 66.26 dB at both ends of the swing (rows c1_gain_low_swing_ff_hot, c1_gain_high_swing_ff_hot; 57.3 dB before the op-amp's mend, docs/failures.md). The other crossings and passives against transistors meet every limit of the blocks' shortest benches (docs/crossings.md, schematic, outside CI); the closest is the residue at ff, 85 C, 1.62 V, 5.14 mV of 6 (CI run of commit 548eed9) | ff_cold at 85 C, 1.62 V (schematic) |
| M1 | the mismatch row held with no margin (cycle-1 residue sigma 7.8 mV) | benches/mismatch.sp prints each conversion's input-referred offset beside its code (offset_NN_mv); signoff row m1_residue_sigma (sigma of res1_00_mv over the 20 samples <= 4 mV); four recorded attempts (docs/records/m1_attempt_1.md to _4.md); the shares of M2 below | met after the fourth attempt (the sinks at four times the area): 3.77 mV sigma over the 20 samples with every analog block extracted (5.57 mV before, extracted core, CI run of 2b4b410). The analysis of attempt 4 expects 4.3 to 4.6 mV over other seeds, so the margin is one draw's. The locked mismatch row holds (worst 1 LSB, in 2 of 20 samples). The drawn core's mid-scale offset of +1.0 to +1.3 mV is gone (L1) (CI run of commit 9581e38) | tt, 20 fixed seeds, every analog block extracted |
| C2 | CI cost 195 min of CPU before the layout | docs/ci-budget.md: core-seconds of each bench from a whole CI run's logs, the cuts and their proof | met. With every analog block drawn: the CI run of commit 1ac6135 took 9,602 core-s with the four drawn blocks, their configurations, the offset-share rows, the reset-hold benches, every fault, the model and the flow, against 12,000 (the run of 9581e38, without the reset-hold benches, 6,268). With the drawn core alone: 5,810 core-s (run of 6cbfd61; 4,840 for the same decks in the run of 2b4b410). Before the layout: the same decks with the core on its schematic took 4,485 core-s in a timed signoff run (CI clone of 2b4b410), against 6,000. A deck's cost moves by about 20 % with the machine's state (docs/ci-budget.md) | all |
| S2 | the compensation-capacitor fault is not caught where it is aimed | signoff row s2_opamp_pm_phi1 on benches/opamp_ac.sp (schematic), and its [[fault]] cc_wrong_node: tests/faults/cc_wrong_node.patch moves both Cc to the input pair's common source S (one run chose S: the first-stage output GN left 47.5 deg, the cascode source DN 57.5 deg, S -18.7 deg at tt) | met and caught: s2_opamp_pm_phi1 65.8-76.4 deg over the four corners; with the patch the same bench prints -17.0 to -19.4 deg at every corner (faults check PASS) (CI run of commit 548eed9) | tt, ss_hot, ss_cold, ff_cold |
| S3 | the stability deck cannot run on the extracted core | midrac_core brings the op-amp pins out as OAP/OAN apart from OUTP/OUTN (unjoined in the layout); midrac_analog passes both pairs out, midrac joins them; benches/stability.sp instantiates midrac_analog with its probe between the pairs and prints no branch current; tests/test_bench_structure.py fails on any deck that rebuilds the core from its blocks | met with every analog block extracted at every corner: loop_pm 57.7-72.4 deg, hold_pm 58.8-66.2 deg, AC operating point within 0.11 mV of the settled transient (rows r4_op_point_phi2, r4_op_point_phi1); the deck uses the default sparse solver (docs/failures.md) (CI run of commit 9581e38) | tt, ss_hot, ss_cold, ff_cold (extracted core) |
| S4 | stripping wire loads for LVS strips them from the block benches | the sources keep their estimates, each marked "wire load estimate"; make builds the core's LVS schematic build/lvs/midrac_core.spice without those lines (mk/layout.mk); wire loads of the analog part keep only their part outside the core | LVS match of midrac_core (signoff/core.toml); the block benches simulate the unchanged sources | - |
| S5 | a command bench can simulate the schematic core unnoticed | midrac_core is a cell with its layout in signoff/midrac.toml; the tester bench lists midrac_core in its cells, and no deck includes a copy of the core; the converter benches name cell = ["midrac_core"] | signoff's notes list every block simulated from its schematic, and midrac_core is in none of them (CI run of commit 548eed9) | all |
| S6 | mismatch moves to the extraction | the mismatch row simulates the extracted core, stricter than the schematic that the specification names; stated here and in the README, its cost in docs/ci-budget.md | the mismatch row is met on the extraction (worst 1 LSB); the README names the netlist of every figure (CI run of commit 548eed9) | tt, 20 fixed seeds |
| S1 | reading the test mode through DOUT breaks the CI budget | with TEST high the sequencer holds FIRST, so every phase 1 samples the input and DOUT = {0000, H1, L1} changes every clock (rtl/midrac_testmux.sv, tb/midrac_test_tb.sv in make logic-test); the tester bench drives the top cell in test mode with its logic cosimulated and reads DOUT1, DOUT0 and DVALID, while the bisection reads the sub-ADC's H and L in the same deck | met: tester.max_err_mv 2.27 to 2.73 mV over the corners; 3.50 us simulated a corner at 132 core-s a run, 530 core-s for four corners (CI run of commit 2b4b410) | tt, ss_hot, ss_cold, ff_cold (extracted core) |
| S7 | the model cannot read the noise bench's figure | the model bench runs benches/opamp_noise.sp itself at its corner and adds that noise, input-referred, to each sample of the model (noise_mv, an estimate from .noise) | met: noise_mv 0.297 mV at tt, 0.267 (ss_cold) to 0.322 mV (ss_hot) on single runs of the model bench; model SNDR 36.66-36.67 dB against 34 dB (CI run of commit 40ff03b) | tt, ss_hot, ss_cold, ff_cold |
| S8 | the MDAC fault is safe in one direction only | [[fault]] c2_one_unit_larger: tests/faults/c2_one_unit_larger.patch makes C2 three units on each side, in analog/midrac_mdac.spice and layout/mdac.tcl alike (two dummies of column 7 become units), aimed at model_sndr; the fault rebuilds and re-extracts the core (make layout, whose extraction checks LVS) | caught: model_sndr 25.04-25.13 dB against 34 at the four corners (CI run of commit 40ff03b); the fit gave Gs 1.66 and Gd 0.67 at tt on a single run, and the model's residue agreement still held (0.05 mV); LVS matched the patched schematic | tt, ss_hot, ss_cold, ff_cold |

## Review of the drawn blocks and the modes

| id | finding | test or run | result | corner |
|---|---|---|---|---|
| D1 | a flat extraction voids the benches that reach inside a drawn block | every deck that reads or holds a net inside a drawn block names it by its flat name in `set inner_nets` and includes benches/common/inner_nets.ctl, which lists the expanded netlist and stops the deck with an error when no element of the block touches one of the nets (midrac/innernets.py; the tester and model benches add the same lines); the nets are labelled in the layouts (xch_gp, xch_gn, xcl_gp, xcl_gn, xsel_p2s, hb, lb in the sub-ADC, ls and firstl in the clock generator, xp, xn, cmc in the core). tests/test_innernets.py runs the check in ngspice on a block with the net and on one without it, which stops with exit 1; tests/test_bench_structure.py fails on a deck that addresses a net inside a drawn block without checking it | met: every checked net found in every deck at every corner; stability's AC operating point within 0.11 mV of its settled transient with the comparators' top plates held by their flat names (rows r4_op_point_phi2, r4_op_point_phi1); comp_timing, clkgen_edges, bias_op, ron_sweep and subadc_threshold on their blocks' extractions (CI run of commit 9581e38) | tt, ss_hot, ss_cold, ff_cold (serious) |
| L1 | the drawn core coupled its phase lines into one half of the differential output (P2 10.37 fF to OUTN, P3 11.24 fF to OUTP), an unexplained +1.0 to +1.3 mV mid-scale residue offset | midrac/coupling.py prints each drawn cell's coupling table from its extraction (each phase line and reference to both halves of each pair, and each reference against its mirror in the core); command bench coupling with rows phase_coupling (<= 1 fF) and reference_coupling (<= 0.5 fF) in signoff/core.toml and signoff/subadc.toml (the sub-ADC's decisions H, L and their complements counted as phase lines); core_residue's mid_err_mv with row core_mid_residue (within +-0.3 mV, every corner) | met: core worst phase line 0.114 fF (10.91 before), references 0.26 fF against their mirrors (1.50 before); sub-ADC worst phase line 0.049 fF (1.45 fF before the decisions were moved off the bus), references 0.053 fF; the core's mid-scale residue error -0.033 to 0.000 mV over the corners (+0.77 to +1.25 before). The cause, from the coupling table: P3 crossed XP's wire but not XN's (0.37 against 0.19 fF) while X floats, and P2's wires ran beside OUTN; docs/failures.md (CI run of commit 9581e38) | tt (coupling), four corners (residue) |
| M2 | the offset's source: the records' op-amp figure (1.19 mV) seemed far too small for the residue's 4.4 to 5.6 mV sigma | shares of the cycle-1 residue variance at mid-scale (core_residue, tt, 20 fixed seeds) with one block's mismatch removed at a time (mult = 1e9 on its devices, which the kit's mismatch divides by and nothing else reads, in scratch copies); sampled project rows at tt, 20 fixed seeds: m2_opamp_offset_sigma (opamp_ac's input offset times its fixture's noise gain), m2_mdac_offset_sigma (benches/mdac_offset.sp, the MDAC around an ideal op-amp), core_residue_sigma (signoff/core.toml), m1_residue_sigma (the converter); docs/records/m1_attempt_4.md | the op-amp carries 99.5 % of the variance (input pair 88 %, sinks 11 % after the mend; 67 % and 33 % before), the MDAC 0.21 mV sigma, the CMFB, bias, cascodes and second stage none measurable. The records' 1.19 mV was the op-amp's input-referred offset: the phase-2 noise gain (C1 + C2 + Cx)/C2 is 3.55 (schematic) to 3.74 (extracted), measured with 1 mV in series with the pair's gate. Mend of the largest share within the plan: sinks and MND at four times the area, the CMFB's CMC capacitor 0.65 pF for the common-mode margin. Rows: op-amp 3.31 mV, MDAC 0.21 mV, core 3.78 mV, converter 3.77 mV sigma, each against 4 mV (1 mV for the MDAC) (CI run of commit 9581e38) | tt, 20 fixed seeds |
| H1 | a short reset after power-up or a clock start gave first codes 4 to 19 LSB off | benches startup_fast, startup_clock (rows reset_hold_fast_ramp, reset_hold_clock_start) | met with the datasheet's 1.5 us hold: 0 LSB (CI run of commit 1ac6135) | four corners |
| D2 | power-down pulling VBPC to VDD drives the VCMI divider | not built: the power-down and rate-scaled modes are not built yet | open | |
| D3 | the IREF pin cannot stay near its level in power-down | not built | open | |
| D4 | a 2 us wake-up holds only at 10 uA | not built | open | |
| D5 | VCMI and VBPC do not scale with IREF | not built | open | |
| D6 | the power-down figure misses its worst leakage | not built | open | |
| D7 | the wake-up text misstated the reset release | not built | open | |

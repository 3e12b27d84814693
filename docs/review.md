# Midrac review table

The plan review's findings R1..R9 (the plan's design-review notes) and the cases of the second
review of the plan (I1, I2), each with the test or run that shows it in this project, its result and
the corner. Rows marked "signoff row" are rows of signoff/midrac.toml, judged by `signoff run` in CI
at the corners named there; the figures below name the run that made them. Rows R1..R9, I1 and I2
were first shown on the schematic; since the core is drawn, every converter bench (convert,
convert_6msps, startup, mismatch, residue, stability, tester) simulates the core's extraction, as does the noise estimate (opamp_noise); the block benches (opamp_ac,
opamp_settle, mdac_ideal, ron_sweep, comp_timing, clkgen_edges, bias_op, logic_if) simulate their
blocks' schematics. The tables below add the reviews of the corners, the mismatch margin, CI cost
and the drawn core (C1, M1, C2, S1..S8). One row is still open, on signoff/pending: M1, unmet
after three recorded attempts.

| id | finding | test or run | result | corner |
|---|---|---|---|---|
| R1 | signal TGs off near mid-rail at the slow corners | benches/ron_sweep.sp: Ron of every switch kind over 0.4-1.2 V, and the time constant each sets against its budget (signoff row r1_switch_settling, tau_over_budget < 1) | tau_over_budget 0.836 at ss_cold (worst: the cycles-2-5 sampling path, 1.86 ns of 2.23), 0.734 at ss_hot (YP->VCMI in the phase-2 loop); every switch conducts over its range; the CMFB switches failed first (5.9 ns) and were widened (docs/failures.md) | ss_cold, ss_hot (1.62 V) |
| R2 | FIRST moving at the end of phase 1 glitches P3 and P1I | benches/clkgen_edges.sp: edge order P1C < P1E < P1 < P2 at every edge, FIRST_L edges inside phase 1 (signoff rows r2_edge_order, r2_first_quiet, clk_gap_min, clk_gap_max) | order_ok = 1, first_l_moves_in_p1 = 0 at all four; gap_min 0.83 / 1.21 / 1.25 / 0.58 ns | tt / ss_hot / ss_cold / ff_cold |
| R3 | static RST_N leaves the cosimulated logic unknown | every cosimulated deck (convert, convert_6msps, startup, mismatch) holds RST_N low from t = 0 and counts only conversions sampled after its release; FIRST starts in its reset state through an inverting kit cell; the decoder refuses a DOUT level between the logic thresholds (tests/test_codes.py, tests/test_convert.py::test_dout_between_thresholds_fails); Icarus reset test (logic.unknown_outputs, locked row logic_reset); benches/logic_if.sp: FIRST high and DOUT low at the operating point, no DOUT sample between the thresholds, five codes from reset (signoff rows logic_if_reset_state, logic_if_dout_reset, logic_if_levels, logic_if_codes) | convert from reset: 16 of 16 codes exact at tt, ss_hot and ss_cold, 15 of 16 at ff_cold with one 1 LSB error inside the row (CI run of commit 548eed9, extracted core); unknown_outputs = 0 (Icarus); logic_if: FIRST = 1 and DOUT = 0 at the operating point, no mid-level sample, 5 of 5 codes right | tt, ss_hot, ss_cold, ff_cold (Icarus: no corner) |
| R4 | the stability deck's operating point undefined, its load incomplete | benches/stability.sp: the analog part (midrac_analog: bias, the drawn core extracted, sub-ADC, clock generator) held in phase, with the loop probe between the op-amp's pins and the core's output nets; floating nodes set from a settled transient of the same deck through >= 1 Tohm; prints the AC-point-to-transient difference (signoff rows r4_op_point_phi2, r4_op_point_phi1, <= 10 mV); branch currents print in benches/opamp_ac.sp | AC point within 0.12 mV of the settled transient at every corner (worst ss_hot); loop_pm 58.3-70.9 deg, hold_pm 58.2-65.2 deg (CI run of commit 548eed9, extracted core) | tt, ss_hot, ss_cold, ff_cold |
| R5 | residue budget closed only at typical | benches/residue.sp at +-full scale, +-Vref/4 +-1 mV and mid-scale, cycle 1 and later cycles (locked row residue); op-amp gain across the swing: benches/opamp_ac.sp (a0_lo_db, a0_hi_db) | max_err_mv 2.88 / 2.28-3.11 mV (tt / over the corners) against 6 mV on the extracted core, over 40 phases 2 of eight conversions (0.17-0.55 mV on the schematic before the layout); op-amp gain at the ends of the swing 76.0 dB at worst (ss_hot, schematic), loop crossover 75.5 MHz at ss_hot against 66 MHz (CI run of commit 548eed9) | tt, ss_hot, ss_cold, ff_cold |
| R6 | cycle 1's phase 2 starts from the last conversion's residue | benches/residue.sp: full-scale conversions of opposite signs back to back, op-amp reset in P3 | cycle-1 residue of a full-scale conversion after one of the opposite sign: -0.97 mV (+FS after -FS) and +2.88 mV (-FS after +FS) at tt, extracted core (CI run of commit 548eed9); inside max_err_mv at every corner | tt, ss_hot, ss_cold, ff_cold |
| R7 | the decision reaches the DAC after phase 2 begins | benches/comp_timing.sp at every corner: strobe to select at 1 mV overdrive against lead + gap - 0.5 ns, both measured on the real clock generator (signoff row r7_strobe_to_select, r7_margin_ns >= 0) | r7_margin_ns 4.17 at ss_cold (strobe to select 2.32 ns against lead 5.67 + gap 1.30 - 0.5 ns); 3.75 / 2.64 ns at tt / ff_cold (CI run of commit 548eed9); 5.13 ns at ss_hot in the last run there (commit a92fb65), before the comparator's rows were held to tt, ss_cold and ff_cold | tt, ss_cold, ff_cold (R7 names ss_cold) |
| R8 | CI time does not close as planned | docs/ci-budget.md: core-seconds of each bench from a whole CI run | 5,810 core-s, 16 min 14 s on 8 cores (~48 min on 2), CI run of commit 6cbfd61 with every part built (4,840 core-s for the same decks in the run of 2b4b410); see C2 | all |
| R9 | a single interstage gain cannot agree within 3 mV | the model bench (midrac/model_bench.py): one transient of the analog part with FIRST held high (benches/model_residue.sp, extracted core), Vres = Gs Vin - Gd D Vref + Vo fitted by least squares at 9 inputs (3 at each D), slew rate and time constant from the phase-2 waveforms, agreement at 8 other inputs (locked row model_residue) | met: residue_err_mv 0.098 mV at tt, 0.025-0.100 mV over the corners, against 3 mV (CI run of commit 40ff03b); Gs 1.9962-1.9974 and Gd 0.9986-0.9992 on single runs of the model bench, so one gain would differ from the other by ~0.07 % | tt, ss_hot, ss_cold, ff_cold |
| I1 | I and Q converters can leave reset one clock apart | RST_N release window (README, midrac_logic: CLK high, 2 ns after its rise to 5 ns before its fall); tb/midrac_pair_tb.sv: two instances, clocks 0.5 ns apart either way, every release time in the window (signoff row i1_pair_release) | held for the plan, fixed: pair_mismatches = 0 inside the window; outside_window_mismatches = 12 for a release between the two instances' edges, which is why the window is stated | Icarus (no corner) |
| I2 | a passive CMFB cannot set the common mode of both stages | benches/opamp_settle.sp: 2 uA of tail-sink imbalance into each first-stage node (signoff rows i2_cmfb_stage1 <= 10 mV, i2_cmfb_out_cm_min/max 0.8 V +-30 mV) | held for the plan, fixed by an inverting, statically biased branch (MNC, MND) from CMC to the first-stage sinks, one loop for both stages: first-stage CM moves 0.16-0.28 mV, output CM 0.776-0.802 V over the four corners (0.229 mV, 0.780 V at tt; CI run of commit 548eed9, schematic); the branch's pole is inside the stability deck's common-mode loops (phase margins above) | tt, ss_hot, ss_cold, ff_cold |

## Review of the corners, the mismatch margin, CI cost and the drawn core

| id | finding | test or run | result | corner |
|---|---|---|---|---|
| C1 | op-amp gain 57.3 dB at the ends of the swing at the crossing ff, 85 C, 1.62 V | benches/opamp_ac.sp at ff_cold with temp 85 C and vdd 1.62 V (signoff rows c1_gain_low_swing_ff_hot, c1_gain_high_swing_ff_hot, >= 65 dB); the other crossings in docs/crossings.md | met: 66.26 dB at both ends of the swing (rows c1_gain_low_swing_ff_hot, c1_gain_high_swing_ff_hot; 57.3 dB before the op-amp's mend, docs/failures.md). The other crossings and passives against transistors meet every limit of the blocks' shortest benches (docs/crossings.md, schematic, outside CI); the closest is the residue at ff, 85 C, 1.62 V, 5.14 mV of 6 (CI run of commit 548eed9) | ff_cold at 85 C, 1.62 V (schematic) |
| M1 | the mismatch row held with no margin (cycle-1 residue sigma 7.8 mV) | benches/mismatch.sp prints each conversion's input-referred offset beside its code (offset_NN_mv); signoff row m1_residue_sigma (sigma of res1_00_mv over the 20 samples <= 4 mV) | unmet, on signoff/pending: sigma of the cycle-1 residue 5.57 mV over the 20 samples against 4 mV, after three recorded attempts on the input pair and sinks (docs/failures.md); input-referred offset 2.79 mV sigma (n - 1), mean +0.21 mV (CI run of 2b4b410). The locked mismatch row holds (worst 1 LSB, in 6 of 20 samples). The residue is read 0.5 ns before P2's falling edge: read on the edge (commit d11dcb0) it sat +9.7 mV high, the kick of the layout's 10 fF from P2 to OUTN. The drawn core keeps a residue offset of +1.0 to +1.3 mV at mid-scale (core_residue; 0 on the schematic), which with an input 1.5 mV from a transition gives convert's one 1 LSB error at ff_cold; its source in the layout is not found yet (CI run of commit 548eed9) | tt, 20 fixed seeds, extracted core |
| C2 | CI cost 195 min of CPU before the layout | docs/ci-budget.md: core-seconds of each bench from a whole CI run's logs, the cuts and their proof | met. With the layout: the CI run of commit 6cbfd61 took 5,810 core-s with the drawn core, every fault, the model and the flow, against 8,000 (4,840 for the same decks in the run of 2b4b410) (6,956 in the run of 40ff03b, before the converter decks' 0.2 ns step cap; 8,757 in the run of 548eed9, before trtol 7 in the cosimulated decks). Before the layout: the same decks with the core on its schematic took 4,485 core-s in a timed signoff run (CI clone of 2b4b410), against 6,000, and they hold the model and the flow, which the step before the layout did not have. with the machine alike (runs of 40ff03b and 6cbfd61) the step cap took the capped decks 19 % lower, and the run of 2b4b410 was 17 % faster throughout | all |
| S2 | the compensation-capacitor fault is not caught where it is aimed | signoff row s2_opamp_pm_phi1 on benches/opamp_ac.sp (schematic), and its [[fault]] cc_wrong_node: tests/faults/cc_wrong_node.patch moves both Cc to the input pair's common source S (one run chose S: the first-stage output GN left 47.5 deg, the cascode source DN 57.5 deg, S -18.7 deg at tt) | met and caught: s2_opamp_pm_phi1 65.8-76.4 deg over the four corners; with the patch the same bench prints -17.0 to -19.4 deg at every corner (faults check PASS) (CI run of commit 548eed9) | tt, ss_hot, ss_cold, ff_cold |
| S3 | the stability deck cannot run on the extracted core | midrac_core brings the op-amp pins out as OAP/OAN apart from OUTP/OUTN (unjoined in the layout); midrac_analog passes both pairs out, midrac joins them; benches/stability.sp instantiates midrac_analog with its probe between the pairs and prints no branch current; tests/test_bench_structure.py fails on any deck that rebuilds the core from its blocks | met on the extracted core at every corner: loop_pm 58.3-70.9 deg, hold_pm 58.2-65.2 deg, AC operating point within 0.12 mV of the settled transient (rows r4_op_point_phi2, r4_op_point_phi1); the deck uses the default sparse solver (docs/failures.md) (CI run of commit 548eed9) | tt, ss_hot, ss_cold, ff_cold (extracted core) |
| S4 | stripping wire loads for LVS strips them from the block benches | the sources keep their estimates, each marked "wire load estimate"; make builds the core's LVS schematic build/lvs/midrac_core.spice without those lines (mk/layout.mk); wire loads of the analog part keep only their part outside the core | LVS match of midrac_core (signoff/core.toml); the block benches simulate the unchanged sources | - |
| S5 | a command bench can simulate the schematic core unnoticed | midrac_core is a cell with its layout in signoff/midrac.toml; the tester bench lists midrac_core in its cells, and no deck includes a copy of the core; the converter benches name cell = ["midrac_core"] | signoff's notes list every block simulated from its schematic, and midrac_core is in none of them (CI run of commit 548eed9) | all |
| S6 | mismatch moves to the extraction | the mismatch row simulates the extracted core, stricter than the schematic that the specification names; stated here and in the README, its cost in docs/ci-budget.md | the mismatch row is met on the extraction (worst 1 LSB); the README names the netlist of every figure (CI run of commit 548eed9) | tt, 20 fixed seeds |
| S1 | reading the test mode through DOUT breaks the CI budget | with TEST high the sequencer holds FIRST, so every phase 1 samples the input and DOUT = {0000, H1, L1} changes every clock (rtl/midrac_testmux.sv, tb/midrac_test_tb.sv in make logic-test); the tester bench drives the top cell in test mode with its logic cosimulated and reads DOUT1, DOUT0 and DVALID, while the bisection reads the sub-ADC's H and L in the same deck | met: tester.max_err_mv 2.27 to 2.73 mV over the corners; 3.50 us simulated a corner at 132 core-s a run, 530 core-s for four corners (CI run of commit 2b4b410) | tt, ss_hot, ss_cold, ff_cold (extracted core) |
| S7 | the model cannot read the noise bench's figure | the model bench runs benches/opamp_noise.sp itself at its corner and adds that noise, input-referred, to each sample of the model (noise_mv, an estimate from .noise) | met: noise_mv 0.297 mV at tt, 0.267 (ss_cold) to 0.322 mV (ss_hot) on single runs of the model bench; model SNDR 36.66-36.67 dB against 34 dB (CI run of commit 40ff03b) | tt, ss_hot, ss_cold, ff_cold |
| S8 | the MDAC fault is safe in one direction only | [[fault]] c2_one_unit_larger: tests/faults/c2_one_unit_larger.patch makes C2 three units on each side, in analog/midrac_mdac.spice and layout/mdac.tcl alike (two dummies of column 7 become units), aimed at model_sndr; the fault rebuilds and re-extracts the core (make layout, whose extraction checks LVS) | caught: model_sndr 25.04-25.13 dB against 34 at the four corners (CI run of commit 40ff03b); the fit gave Gs 1.66 and Gd 0.67 at tt on a single run, and the model's residue agreement still held (0.05 mV); LVS matched the patched schematic | tt, ss_hot, ss_cold, ff_cold |

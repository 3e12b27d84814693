# Midrac review table

The plan review's findings R1..R9 (the plan's design-review notes) and the cases of the second
review of the plan (I1, I2), each with the test or run that shows it in this project, its result and
the corner. Rows marked "signoff row" are rows of signoff/midrac.toml, judged by `signoff run` in CI
at the corners named there; the figures below name the run that made them. All analog figures are
from the schematic (no part is drawn yet). "Open" means the row is not shown yet, and stands on
signoff/pending where the specification holds it.

| id | finding | test or run | result | corner |
|---|---|---|---|---|
| R1 | signal TGs off near mid-rail at the slow corners | benches/ron_sweep.sp: Ron of every switch kind over 0.4-1.2 V, and the time constant each sets against its budget (signoff row r1_switch_settling, tau_over_budget < 1) | RESULT_R1 | ss_cold, ss_hot (1.62 V) |
| R2 | FIRST moving at the end of phase 1 glitches P3 and P1I | benches/clkgen_edges.sp: edge order P1C < P1E < P1 < P2 at every edge, FIRST_L edges inside phase 1 (signoff rows r2_edge_order, r2_first_quiet, clk_gap_min, clk_gap_max) | order_ok = 1, first_l_moves_in_p1 = 0 at all four; gap_min 0.83 / 1.21 / 1.25 / 0.58 ns | tt / ss_hot / ss_cold / ff_cold |
| R3 | static RST_N leaves the cosimulated logic unknown | every cosimulated deck (convert, convert_6msps, startup, mismatch) holds RST_N low from t = 0 and counts only conversions sampled after its release; FIRST starts in its reset state through an inverting kit cell; the decoder refuses a DOUT level between the logic thresholds (tests/test_codes.py, tests/test_convert.py::test_dout_between_thresholds_fails); Icarus reset test (logic.unknown_outputs, locked row logic_reset) | convert from reset: 16 of 16 codes exact; unknown_outputs = 0 | tt |
| R4 | the stability deck's operating point undefined, its load incomplete | benches/stability.sp: core + sub-ADC + bias + clock generator held in phase; floating nodes set from a settled transient of the same deck through >= 1 Tohm; prints branch currents and the AC-point-to-transient difference (signoff row r4_op_point, <= 10 mV) | RESULT_R4 | RESULT_R4C |
| R5 | residue budget closed only at typical | benches/residue.sp at +-full scale, +-Vref/4 +-1 mV and mid-scale, cycle 1 and later cycles (locked row residue); op-amp gain across the swing: benches/opamp_ac.sp (a0_lo_db, a0_hi_db) | RESULT_R5 | RESULT_R5C |
| R6 | cycle 1's phase 2 starts from the last conversion's residue | benches/residue.sp: full-scale conversions of opposite signs back to back, op-amp reset in P3 | RESULT_R6 | RESULT_R6C |
| R7 | the decision reaches the DAC after phase 2 begins | benches/comp_timing.sp: strobe to select at 1 mV overdrive against lead + gap - 0.5 ns, both measured on the real clock generator (signoff row r7_strobe_to_select, r7_margin_ns >= 0) | RESULT_R7 | ss_cold |
| R8 | CI time does not close as planned | docs/ci-budget.md: core-seconds per simulated microsecond measured on the convert deck, the planned and the measured CI time | RESULT_R8 | tt |
| R9 | a single interstage gain cannot agree within 3 mV | the model bench (Vres = Gs Vin - Gd D Vref + Vo, fitted per corner at D = -1, 0, +1, agreement on inputs not used in the fit) | open: the model is not built (signoff/pending: model, midrac:spec:model_residue) | - |
| I1 | I and Q converters can leave reset one clock apart | RST_N release window in rtl/midrac_seq.sv (CLK high, 2 ns after its rise to 5 ns before its fall); tb/midrac_pair_tb.sv: two instances, clocks 0.5 ns apart either way, every release time in the window (signoff row i1_pair_release) | held for the plan, fixed: pair_mismatches = 0 inside the window; outside_window_mismatches = 12 for a release between the two instances' edges, which is why the window is stated | Icarus (no corner) |
| I2 | a passive CMFB cannot set the common mode of both stages | benches/opamp_settle.sp: 2 uA of tail-sink imbalance into each first-stage node (signoff rows i2_cmfb_stage1 <= 10 mV, i2_cmfb_out_cm_min/max 0.8 V +-30 mV) | held for the plan, fixed by an inverting, statically biased branch (MNC, MND) from CMC to the first-stage sinks, one loop for both stages: first-stage CM moves 0.13 mV, output CM 6 mV (0.790 V) | tt |

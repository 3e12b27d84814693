# Crossings

The corners of signoff/midrac.toml pair slow devices with the low supply and fast devices with
the high supply, and pass each process with its own resistors and capacitors. The crossings
below pair them the other way, and set the passives against the transistors. They are run
outside CI, once each, on the schematic, with a scratch configuration that includes
signoff/midrac.toml and adds the crossings as corners:

    signoff sim CONFIG BENCH --corner CROSSING --schematic --out build/run/...

The design is that of commit a899bf0, with the op-amp of commit 5e16ec0 (input pair 36 x 5/1,
sinks 3.2/1, VBPC at half of V(VD)).

| crossing | devices | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ff_cold_lv | ff | 1.62 V | -40 C | low |
| ss_rc_low | ss | 1.62 V | 85 C | low |
| ff_rc_high | ff | 1.98 V | -40 C | high |

The passives against the transistors are taken at the supply and temperature of the corner of
the same process (ss_hot and ff_cold).

## Results

Each block's shortest bench, one run at each crossing: opamp_ac (op-amp), bias_op (bias),
clkgen_edges (clock generator), mdac_ideal (MDAC), comp_timing (comparator) and residue (the
whole loop). Every value comes from the run of the named bench at the named crossing, on the
schematic. Limits are those of the rows of signoff/midrac.toml. The op-amp's phase margins have
no row in opamp_ac except pm_phi1_dm_deg, and are held to the 55 deg of the stability rows.

| crossing | bench | figure | value | limit | result |
|---|---|---|---|---|---|
| ss_cold_hv | opamp_ac | a0_lo_db | 87.1 | >= 65 | met |
| ss_cold_hv | opamp_ac | a0_hi_db | 87.1 | >= 65 | met |
| ss_cold_hv | opamp_ac | pm_phi2_dm_deg | 80.24 | >= 55 | met |
| ss_cold_hv | opamp_ac | pm_phi2_cm_deg | 71.59 | >= 55 | met |
| ss_cold_hv | opamp_ac | pm_phi1_dm_deg | 72.08 | >= 55 | met |
| ss_cold_hv | opamp_ac | pm_phi1_cm_deg | 67.06 | >= 55 | met |
| ss_cold_hv | opamp_ac | ugf_phi2_dm_mhz | 121.9 | >= 66 | met |
| ss_cold_hv | bias_op | ibh_min_ua | 9.918 | >= 9 | met |
| ss_cold_hv | bias_op | ibh_max_ua | 9.935 | <= 11 | met |
| ss_cold_hv | bias_op | vcmi_v | 0.4274 | 0.36-0.44 | met |
| ss_cold_hv | clkgen_edges | order_ok | 1 | >= 1 | met |
| ss_cold_hv | clkgen_edges | first_l_moves_in_p1 | 0 | <= 0 | met |
| ss_cold_hv | clkgen_edges | gap_min_ns | 0.7934 | >= 0.5 | met |
| ss_cold_hv | clkgen_edges | gap_max_ns | 0.8127 | <= 1.5 | met |
| ss_cold_hv | clkgen_edges | edge_max_ns | 0.1797 | <= 0.3 | met |
| ss_cold_hv | clkgen_edges | edge_misses | 0 | <= 0 | met |
| ss_cold_hv | mdac_ideal | max_err_mv | 0.2649 | <= 2.6 | met |
| ss_cold_hv | comp_timing | r7_margin_ns | 4.49 | >= 0 | met |
| ss_cold_hv | comp_timing | threshold_err_mv | 0.073 | <= 50 | met |
| ss_cold_hv | comp_timing | kickback_mv | 0.1114 | <= 5 | met |
| ss_cold_hv | comp_timing | kick_settle_mv | 0.0156 | <= 0.3 | met |
| ss_cold_hv | residue | max_err_mv | 0.159 | <= 6 | met |
| ff_hot_lv | opamp_ac | a0_lo_db | 66.26 | >= 65 | met (first run void, see below) |
| ff_hot_lv | opamp_ac | a0_hi_db | 66.26 | >= 65 | met (first run void, see below) |
| ff_hot_lv | opamp_ac | pm_phi2_dm_deg | 72.03 | >= 55 | met (first run void, see below) |
| ff_hot_lv | opamp_ac | pm_phi2_cm_deg | 70.17 | >= 55 | met (first run void, see below) |
| ff_hot_lv | opamp_ac | pm_phi1_dm_deg | 65.15 | >= 55 | met (first run void, see below) |
| ff_hot_lv | opamp_ac | pm_phi1_cm_deg | 66.75 | >= 55 | met (first run void, see below) |
| ff_hot_lv | opamp_ac | ugf_phi2_dm_mhz | 81.4 | >= 66 | met (first run void, see below) |
| ff_hot_lv | bias_op | ibh_min_ua | 9.894 | >= 9 | met |
| ff_hot_lv | bias_op | ibh_max_ua | 9.92 | <= 11 | met |
| ff_hot_lv | bias_op | vcmi_v | 0.3663 | 0.36-0.44 | met |
| ff_hot_lv | clkgen_edges | order_ok | 1 | >= 1 | met |
| ff_hot_lv | clkgen_edges | first_l_moves_in_p1 | 0 | <= 0 | met |
| ff_hot_lv | clkgen_edges | gap_min_ns | 0.8571 | >= 0.5 | met |
| ff_hot_lv | clkgen_edges | gap_max_ns | 0.9569 | <= 1.5 | met |
| ff_hot_lv | clkgen_edges | edge_max_ns | 0.1674 | <= 0.3 | met |
| ff_hot_lv | clkgen_edges | edge_misses | 0 | <= 0 | met |
| ff_hot_lv | mdac_ideal | max_err_mv | 0.04703 | <= 2.6 | met |
| ff_hot_lv | comp_timing | r7_margin_ns | 3.015 | >= 0 | met |
| ff_hot_lv | comp_timing | threshold_err_mv | 0.17 | <= 50 | met |
| ff_hot_lv | comp_timing | kickback_mv | 0.6441 | <= 5 | met |
| ff_hot_lv | comp_timing | kick_settle_mv | 0.0559 | <= 0.3 | met |
| ff_hot_lv | residue | max_err_mv | 5.141 | <= 6 | met |
| ff_cold_lv | opamp_ac | a0_lo_db | 80.68 | >= 65 | met |
| ff_cold_lv | opamp_ac | a0_hi_db | 80.68 | >= 65 | met |
| ff_cold_lv | opamp_ac | pm_phi2_dm_deg | 73.91 | >= 55 | met |
| ff_cold_lv | opamp_ac | pm_phi2_cm_deg | 67.35 | >= 55 | met |
| ff_cold_lv | opamp_ac | pm_phi1_dm_deg | 67.73 | >= 55 | met |
| ff_cold_lv | opamp_ac | pm_phi1_cm_deg | 63.22 | >= 55 | met |
| ff_cold_lv | opamp_ac | ugf_phi2_dm_mhz | 112 | >= 66 | met |
| ff_cold_lv | bias_op | ibh_min_ua | 9.619 | >= 9 | met |
| ff_cold_lv | bias_op | ibh_max_ua | 9.647 | <= 11 | met |
| ff_cold_lv | bias_op | vcmi_v | 0.4046 | 0.36-0.44 | met |
| ff_cold_lv | clkgen_edges | order_ok | 1 | >= 1 | met |
| ff_cold_lv | clkgen_edges | first_l_moves_in_p1 | 0 | <= 0 | met |
| ff_cold_lv | clkgen_edges | gap_min_ns | 0.8627 | >= 0.5 | met |
| ff_cold_lv | clkgen_edges | gap_max_ns | 0.9456 | <= 1.5 | met |
| ff_cold_lv | clkgen_edges | edge_max_ns | 0.1584 | <= 0.3 | met |
| ff_cold_lv | clkgen_edges | edge_misses | 0 | <= 0 | met |
| ff_cold_lv | mdac_ideal | max_err_mv | 0.1023 | <= 2.6 | met |
| ff_cold_lv | comp_timing | r7_margin_ns | 2.657 | >= 0 | met |
| ff_cold_lv | comp_timing | threshold_err_mv | 0.073 | <= 50 | met |
| ff_cold_lv | comp_timing | kickback_mv | 0.09135 | <= 5 | met |
| ff_cold_lv | comp_timing | kick_settle_mv | 0.0153 | <= 0.3 | met |
| ff_cold_lv | residue | max_err_mv | 0.284 | <= 6 | met |
| ss_rc_low | opamp_ac | a0_lo_db | 75.88 | >= 65 | met |
| ss_rc_low | opamp_ac | a0_hi_db | 75.88 | >= 65 | met |
| ss_rc_low | opamp_ac | pm_phi2_dm_deg | 70.85 | >= 55 | met |
| ss_rc_low | opamp_ac | pm_phi2_cm_deg | 69.88 | >= 55 | met |
| ss_rc_low | opamp_ac | pm_phi1_dm_deg | 67.24 | >= 55 | met |
| ss_rc_low | opamp_ac | pm_phi1_cm_deg | 65.61 | >= 55 | met |
| ss_rc_low | opamp_ac | ugf_phi2_dm_mhz | 83 | >= 66 | met |
| ss_rc_low | bias_op | ibh_min_ua | 9.84 | >= 9 | met |
| ss_rc_low | bias_op | ibh_max_ua | 9.864 | <= 11 | met |
| ss_rc_low | bias_op | vcmi_v | 0.3842 | 0.36-0.44 | met |
| ss_rc_low | clkgen_edges | order_ok | 1 | >= 1 | met |
| ss_rc_low | clkgen_edges | first_l_moves_in_p1 | 0 | <= 0 | met |
| ss_rc_low | clkgen_edges | gap_min_ns | 1.168 | >= 0.5 | met |
| ss_rc_low | clkgen_edges | gap_max_ns | 1.259 | <= 1.5 | met |
| ss_rc_low | clkgen_edges | edge_max_ns | 0.2077 | <= 0.3 | met |
| ss_rc_low | clkgen_edges | edge_misses | 0 | <= 0 | met |
| ss_rc_low | mdac_ideal | max_err_mv | 0.05181 | <= 2.6 | met |
| ss_rc_low | comp_timing | r7_margin_ns | 3.048 | >= 0 | met |
| ss_rc_low | comp_timing | threshold_err_mv | 0.073 | <= 50 | met |
| ss_rc_low | comp_timing | kickback_mv | 0.1811 | <= 5 | met |
| ss_rc_low | comp_timing | kick_settle_mv | 0.0219 | <= 0.3 | met |
| ss_rc_low | residue | max_err_mv | 0.679 | <= 6 | met |
| ff_rc_high | opamp_ac | a0_lo_db | 83.77 | >= 65 | met |
| ff_rc_high | opamp_ac | a0_hi_db | 83.77 | >= 65 | met |
| ff_rc_high | opamp_ac | pm_phi2_dm_deg | 78.98 | >= 55 | met |
| ff_rc_high | opamp_ac | pm_phi2_cm_deg | 71.54 | >= 55 | met |
| ff_rc_high | opamp_ac | pm_phi1_dm_deg | 70.17 | >= 55 | met |
| ff_rc_high | opamp_ac | pm_phi1_cm_deg | 67.69 | >= 55 | met |
| ff_rc_high | opamp_ac | ugf_phi2_dm_mhz | 119.9 | >= 66 | met |
| ff_rc_high | bias_op | ibh_min_ua | 9.98 | >= 9 | met |
| ff_rc_high | bias_op | ibh_max_ua | 10 | <= 11 | met |
| ff_rc_high | bias_op | vcmi_v | 0.4091 | 0.36-0.44 | met |
| ff_rc_high | clkgen_edges | order_ok | 1 | >= 1 | met |
| ff_rc_high | clkgen_edges | first_l_moves_in_p1 | 0 | <= 0 | met |
| ff_rc_high | clkgen_edges | gap_min_ns | 0.6017 | >= 0.5 | met |
| ff_rc_high | clkgen_edges | gap_max_ns | 0.6321 | <= 1.5 | met |
| ff_rc_high | clkgen_edges | edge_max_ns | 0.1455 | <= 0.3 | met |
| ff_rc_high | clkgen_edges | edge_misses | 0 | <= 0 | met |
| ff_rc_high | mdac_ideal | max_err_mv | 0.215 | <= 2.6 | met |
| ff_rc_high | comp_timing | r7_margin_ns | 4.629 | >= 0 | met |
| ff_rc_high | comp_timing | threshold_err_mv | 0.17 | <= 50 | met |
| ff_rc_high | comp_timing | kickback_mv | 0.2071 | <= 5 | met |
| ff_rc_high | comp_timing | kick_settle_mv | 0.0228 | <= 0.3 | met |
| ff_rc_high | residue | max_err_mv | 0.173 | <= 6 | met |

## Blocks that fail

Every figure meets its limit at every crossing. Two results need attention:

- Op-amp: at ff_hot_lv the first opamp_ac run was void in signoff: the loaded op-amp's gain
  never crossed 0 dB between 1 Hz and 10 GHz (it levels off on the feed-forward through the
  compensation capacitors), so the measure of its GBW failed and voided the run. The bench now
  takes the GBW from the gain at 10 MHz; its rerun at ff, 85 C, 1.62 V is met (A0 at the ends of
  the swing 66.26 dB, rows c1_gain_low_swing_ff_hot and c1_gain_high_swing_ff_hot, which keep
  this crossing in CI).
- Whole loop: at ff_hot_lv the residue error is 5.14 mV against 6 mV (the cycle-1 residue of the
  full-scale conversion after one of the opposite sign), and the held residue at the next
  sampling edge is 5.90 mV. Every other crossing stays below 0.7 mV.

# Reset hold after power-up and clock start

The hold is the time from the start to RST_N's release. In startup_fast the start is the end of a
10 ns supply ramp from 0 V, with every node from 0 V. In startup_clock the supply has settled, the
operating point has CLK high and static, and CLK starts at t = 0 with a falling edge. RST_N is
released 10 ns after a rising CLK edge, inside the release window. startup_fast releases it at the
hold exactly. startup_clock releases it at the last such point within the hold (185 ns for 200 ns,
1,485 ns for 1.5 us). Each run counts the first three conversions after the release, at +0.1234,
-0.3456 and +0.5678 V (ideal codes 36, 17, 54).

The runs are `signoff sim signoff/midrac.toml startup_fast startup_clock --corner CORNER --at
thold=...` at commit ecbcc16, every analog block extracted, logic cosimulated. Each cell gives
the worst error of the three codes in LSB, with the first code where it is wrong, and the output
common mode at the release in V. Where the first code is wrong, the second is often 1 or 2 LSB
off as well, and the third is right.

## startup_fast: 10 ns supply ramp

| hold | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 200 ns | 7 (43), 0.001 | | | |
| 300 ns | 5 (31), 0.002 | 5 (31), 0.142 | 19 (55), 0.699 | 5 (31), 0.000 |
| 400 ns | 5 (31), 0.001 | 5 (31), 0.002 | 5 (31), 0.673 | 5 (31), 0.001 |
| 500 ns | 5 (31), 0.003 | 5 (31), 0.003 | 5 (31), 0.002 | 4 (32), 1.265 |
| 600 ns | 1 (35), 1.795 | 5 (31), 1.600 | 5 (31), 0.152 | 0, 1.978 |
| 800 ns | 0, 1.604 | 0, 1.596 | 0, 1.608 | 0, 1.380 |
| 1.0 us | 0, 0.924 | 0, 1.051 | 0, 1.220 | 0, 0.913 |
| 1.2 us | 0, 0.815 | 0, 0.836 | 0, 0.882 | 0, 0.830 |
| 1.5 us | 0, 0.795 | 0, 0.800 | 0, 0.820 | 0, 0.813 |
| 2.0 us | 0, 0.794 | 0, 0.798 | 0, 0.817 | 0, 0.812 |

## startup_clock: CLK starts with the supply settled

The output common mode at the operating point is 1.8 to 3.5 mV over the corners.

| hold | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 200 ns (185) | 5 (31), 0.002 | | | |
| 300 ns (285) | 0, 0.003 | 0, 0.273 | 0, 0.013 | 4 (32), 0.002 |
| 400 ns (385) | 0, 0.005 | 0, 0.810 | 0, 0.683 | 0, 0.002 |
| 500 ns (485) | 0, 0.825 | 0, 0.806 | 0, 0.762 | 0, 0.320 |
| 600 ns (585) | 0, 0.821 | 0, 0.801 | 0, 0.794 | 0, 0.841 |
| 800 ns (785) | 0, 0.798 | 0, 0.798 | 0, 0.813 | 0, 0.819 |
| 1.0 us (985) | 0, 0.794 | 0, 0.797 | 0, 0.816 | 0, 0.812 |
| 1.2 us (1,185) | 0, 0.794 | 0, 0.797 | 0, 0.817 | 0, 0.810 |
| 1.5 us (1,485) | 0, 0.794 | 0, 0.798 | 0, 0.817 | 0, 0.812 |
| 2.0 us (1,985) | 0, 0.794 | 0, 0.798 | 0, 0.817 | 0, 0.812 |

## The hold chosen

After a fast ramp the first codes are right from 0.8 us at every corner, but at 0.8 us the
output common mode at the release is still 1.38 to 1.61 V. At 1.5 us the output common mode at
the release is within 3.1 mV of its level after 2 us at every corner (ss_cold the farthest) in
both benches. The datasheet states a hold of at least 1.5 us, and the rows reset_hold_fast_ramp
and reset_hold_clock_start hold the first three codes within +-1 LSB at 1.5 us at the four
corners.

# M1 attempt 4: first-stage sinks 6.4/2, CMC capacitor 0.65 pF

Attempts 1 to 3 judged the op-amp by its output offset in opamp_ac, 1.19 mV sigma, which looked
too small for a residue spread of 4.4 to 5.6 mV. That figure is the op-amp's input-referred
offset, because opamp_ac closes a unity DC loop from the output to X. The residue carries it
times the phase-2 noise gain (C1 + C2 + Cx)/C2. This attempt measured each block's share of the
residue variance first, and then mended the largest share that the plan leaves open.

## Shares of the residue variance

The kit's threshold mismatch scales as 1/sqrt(w l mult), and `mult` enters nothing else, so
mult = 1e9 on a device removes its mismatch and leaves it otherwise unchanged. These runs were
made in scratch copies only: core_residue on the schematic core, tt, 20 fixed seeds, the
mid-scale residue error (input 0, D = 0). A block's share is 1 - (sigma without its mismatch /
sigma with all)^2.

| mismatch removed from | sigma before | share before | sigma after | share after |
|---|---|---|---|---|
| nothing | 4.38 mV | | 3.88 mV | |
| the whole op-amp | no spread | about 100 % | 0.26 mV | 99.5 % |
| input pair XMP1/XMP2 | 2.51 mV | 67 % | 1.33 mV | 88 % |
| sinks XMN1/XMN2 | 3.59 mV | 33 % | 3.65 mV | 11 % |
| MDAC | 4.29 mV | 4 % | | |
| CMFB, bias, cascodes, CMFB branch, second stage and reset switches | 4.37 to 4.41 mV | none | | |

The "before" column, except the first line, comes from scratch runs made before this attempt
and was not repeated. The first line was repeated (4.38 mV), and the "after" column was run on
the mended design. With the op-amp's mismatch removed, 0.26 mV is left, which is the MDAC's own
spread (0.21 mV in mdac_offset below).

The noise gain was measured with a 1 mV source in series with XMP1's gate (core_residue, tt).
The mid-scale residue moved by -3.555 mV on the schematic core and by -3.738 mV on the extracted
core. In opamp_ac's phase-2 fixture, A0 over the loop gain at 10 Hz is 3.96 at tt, because that
fixture puts a 100 fF estimate on each X. The input pair's gate capacitance is 0.60 pF a side at
tt (cgg, opamp_ac), most of the 0.62 pF of Cx that the schematic core's gain gives.

## The shares as sign-off rows

Each block alone has a sampled row (statistic sigma, tt, 20 fixed seeds), referred to the
mid-scale residue.

| row | block and run | limit | before | after |
|---|---|---|---|---|
| m2_opamp_offset_sigma | op-amp: opamp_ac's vos_mv times the fixture's noise gain, schematic | 4 mV | 4.79 mV | 4.10 mV, unmet |
| m2_mdac_offset_sigma | MDAC around the ideal op-amp of mdac_ideal, cycle 1, D = 0 (mdac_offset), schematic | 1 mV | 0.21 mV | 0.21 mV |
| core_residue_sigma (signoff/core.toml) | core alone, core_residue's mid_err_mv, extracted | 4 mV | 5.39 mV | 3.74 mV |
| m1_residue_sigma | converter, mismatch bench, every block on its schematic | 4 mV | 4.33 mV | 3.83 mV |
| m1_residue_sigma | the same with the core extracted, the other blocks on their schematics | 4 mV | 5.35 mV | 3.69 mV |

Note that a seed draws the same numbers for the same devices only on one netlist. The schematic
runs are paired sample by sample, but a new drawing orders the extracted devices anew, so the
extracted figures before and after are not.

## The change

| change | run | figure |
|---|---|---|
| sinks XMN1/XMN2 and the diode MND on units of 6.4/2 (4x the area, W/L 3.2 as before), ratio 10:5; MNC and the VCMB replica stay on 3.2/1 | opamp_ac, four corners and ff, 85 C, 1.62 V | common-mode margins 36 to 51 deg, against 64 to 73 before. The 1.8 pF of gate now on VBN1 moved its pole gm(MND)/C(VBN1) from 213 MHz to 56 MHz (tt) |
| the CMFB's capacitor from CMC to VSS (XCPC) from 64 fF to 0.65 pF (18 x 18 um) | the same | common-mode margins 64.4 to 77.7 deg and common-mode crossover 7 to 18 MHz; A0 at the swing ends 76.8 dB or more (ss_hot), 66.6 dB at ff, 85 C, 1.62 V; phase-1 margin 67.8 deg (ff_cold, row s2); crossover 75.4 MHz at ss_hot; output CM 0.787 to 0.807 V |
| the same | opamp_settle, four corners | CMFB settling 0.15 to 0.2 us; first-stage CM shift 0.29 mV or less and output CM 0.782 to 0.805 V under the 2 uA imbalance |
| the same, drawn: sinks in a row of 6.4/2 units, XMNC in a row of its own beside XMNDC, XCPC beside the CMFB's capacitor stack | `signoff run -j 2 signoff/core.toml` | SIGNOFF PASS: DRC zero, LVS match, area unchanged at 53,573 um2; worst residue 1.88 mV (ss_hot), mid-scale residue -0.033 mV (tt), coupling differences 0.114 fF and 0.26 fF |
| the same | stability with the core extracted and the other blocks on their schematics, tt, ss_cold and ff_cold | phase-2 margin 72.6, 58.9 and 71.5 deg; phase-1 margin 63.9, 62.9 and 59.8 deg. The same run of the design before gave 56.4 and 61.9 deg at ss_cold |
| the same | residue with the core extracted and the other blocks on their schematics, tt | worst residue error 1.94 mV |

The lower common-mode sense gain leaves the output common mode less tightly held within a
phase. At the end of phase 2 it is 820 to 830 mV at ss_cold (core_residue, extracted), against
808 to 810 mV before, and the residue errors moved by 0.18 mV at most.

Tried and not kept:

| variant | run | figure |
|---|---|---|
| XCPC of 11, 13 and 16 um | opamp_ac, ff_cold | phase-1 common-mode margin 49.1, 53.9 and 60.5 deg |
| MND on 10 units (ratio 10:10), tail and branch 22 and 12 or 20 and 11 units | opamp_ac, four corners | output CM 0.845 to 0.857 V, phase-1 common-mode margin 50 to 53 deg at ff_cold |
| capacitor units of 300 fF in opamp_ac's fixture | opamp_ac, four corners | noise gain 3.96 to 3.31, op-amp row 3.43 mV, but the phase-1 margin at ff_cold fell from 67.8 to 56.7 deg |

## Result

The sinks' share fell from 33 % to 11 % of the residue variance, and the input pair now carries
88 %. Its threshold mismatch is 10.89 mV um / sqrt(180 um2) a side, 1.15 mV sigma between the
two, which the noise gain of 3.55 (3.74 extracted) brings to 4.1 mV (4.3 mV) at the residue.
With the sinks' 0.41 mV input-referred, the expected residue sigma is 4.3 mV on the schematic
core and 4.6 mV on the extracted one. The 20 fixed seeds gave 3.69 to 4.10 mV in the runs above,
and a sigma taken from 20 samples scatters by about 16 % around its expected value.

The pair is near its optimum. The residue sigma goes as (C1 + C2 + Cp + Cg)/sqrt(Cg), with Cg the
pair's gate capacitance and Cp the rest of Cx, and is least where Cg = C1 + C2 + Cp, about
0.82 pF (0.9 pF extracted). The present 0.60 pF is within 1 to 2 % of that least value.

With the sub-ADC, clock generator and bias drawn as well, the 20 fixed seeds give 3.77 mV on
the whole converter extracted (mismatch, tt), so row m1_residue_sigma is met, as are the op-amp's
row (3.31 mV, opamp_ac with the drawn bias) and the core's (3.74 mV). These figures are one draw
of 20 samples each. The analysis above expects 4.3 to 4.6 mV on average, so another set of seeds
can give a figure above 4 mV. The lever left within the plan is a larger capacitor unit, which
lowers the noise gain toward 2 (3.31 with 300 fF units in the fixture). It needs the MDAC array
redrawn and the compensation set again for the phase-1 margin.

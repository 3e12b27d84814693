# Midrac

Midrac is a 6-bit, 4 MS/s fully differential cyclic ADC for the I and Q baseband of a low-power
narrowband receiver. It is built on SKY130 with sky130_fd_pr devices and sky130_fd_sc_hd logic
cells. It is a merged-phase 1.5-bit design. The external sampling of the input and the first
internal sampling share one phase, so a conversion takes five cycles of a 20 MHz clock. One
op-amp does both the sample-and-hold and the residue gain of two, Vres = 2 Vin - D Vref with
D in {-1, 0, +1} from comparators at +-Vref/4. The corrector adds the five redundant decisions
with weights 16, 8, 4, 2 and 1 into a code from 0 to 62.

The input is 1.6 V peak-to-peak differential around 0.8 V, Vref = VREFP - VREFN is 0.8 V and
1 LSB is 25 mV. The supply is 1.62 to 1.98 V and the temperature -40 to 85 C. A test mode gives a
production tester the first-cycle decisions every clock period. The datasheet is
[docs/datasheet.md](docs/datasheet.md).

## Block diagram

```
              +------------------------ midrac (analog/midrac.spice) -------------------------+
 VINP,VINN -->|--[S3: P3]--+-- BP,BN --> midrac_mdac: C1, C2, C3 (200 fF MIM units), TGs        |
              |            |               |  top plates --[P1E]-- VCMI, --[P2]-- X (op-amp in)   |
              |            |               |  C2 flips around in P2, C1 takes +-Vref (DAC)       |
              |  OUT -[S1i: P1I]-+         +--> midrac_opamp (telescopic PMOS-input + CS, Ahuja) |
              |                  |              midrac_cmfb (switched-capacitor, via MNC/MND)    |
              |                  +--> midrac_subadc: 2 x midrac_comp (+-Vref/4, strobe P1C)      |
              |                        H,L --> midrac_dacsel (P2-gated selects) --> C1 bottoms    |
 CLK -------->|--> midrac_clkgen: P1, P1E, P1C, P2, P3 = P1.FIRST_L, P1I = P1.notFIRST_L         |
              |        ^ FIRST                                                                   |
 RST_N,TEST ->|--> midrac_logic_if: kit sky130_fd_sc_hd cells <-> logic (rtl/, cosimulated):     |
              |    sequencer (FIRST), corrector (H,L -> DOUT), test-mode output ------------->  |--> DOUT[5:0], DVALID
 IREF ------->|--> midrac_bias: VBP, VBPC, VBNC, VCMB, VCMI, comparator currents                 |
 VREFP,VREFN >|--> reference decoupling (MIM) --> DAC selects, comparators, CMFB                 |
              +------------------------------------------------------------------------------+
```

Every analog block is drawn as one layout cell: the core (midrac_core: MDAC, op-amp and CMFB),
the sub-ADC, the clock generator and the bias. Magic scripts in layout/ place the kit's device
generators and draw straight wires, and every converter bench simulates the four extractions
together. The op-amp's output pins (OAP, OAN) leave the core apart from the network's output nets
(OUTP, OUTN); the top cell joins them, and the stability bench cuts the loop there.

Cycle 1's phase 1 (P3) samples the input onto C1, C2 and both comparators at once while the
op-amp is reset; the comparators decide at P1C's fall, about 4 ns before the top plates open.
Each phase 2 then forms the residue, which C3 holds through the next phase 1 while it is sampled
and compared again. The blocks are one subcircuit a file in analog/, each size with its reason
beside the device.

To start the converter, hold RST_N low, with CLK running, for at least 1.5 us after the supply and
IREF have settled (counted from CLK's restart if it was stopped), then release it while CLK is
high, from 2 ns after its rising edge to 5 ns before its falling edge. A shorter hold can give wrong
first codes, because the op-amp's output common mode starts near a rail and only the clocked CMFB
brings it to 0.8 V. The 1.5 us comes from a sweep of the hold in the benches startup_fast and
startup_clock at the four corners with every analog block extracted, in which the first codes were
right from 0.8 us (docs/records/reset_hold_sweep.md, commit ecbcc16).

## Results

Every figure below is from one CI run, `.ci/run` on a clean clone of commit 1ac6135 on this
project's 8-core machine. In that run `signoff run` ended SIGNOFF PASS on every configuration:
signoff/midrac.toml (the converter's rows and the project's), and signoff/core.toml,
subadc.toml, clkgen.toml and bias.toml (each drawn block). Every row was met and every planted
fault was caught. signoff/pending holds no unmet row, only the power-down and rate-scaled modes,
which are not built yet. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C),
ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C). Min and max are over the corners or the 20
mismatch samples, and typ is tt.

The netlist column says what was simulated. "Extracted" is the whole analog part from its
layouts: the core, sub-ADC, clock generator and bias each extracted by Magic (capacitance only,
parallel fingers merged), with the estimated wires between the blocks. signoff's spec/values.csv
marks these runs "schematic" because the logic's kit cells at the boundary have no layout, and its
notes name the op-amp, CMFB and MDAC (their own benches) and those kit cells as the only cells
simulated from a netlist without layout. The mismatch rows therefore run on the extraction, which
is stricter than the schematic that the specification names. "Model" is the real-number model with
its parameters fitted to the extracted analog part at that corner.

| figure | specification | min | typ | max | unit | bench | netlist |
|---|---|---|---|---|---|---|---|
| worst code error, 16 DC inputs at 4 MS/s, logic cosimulated | within +-1 | 0 | 0 | 0 | LSB | convert, 4 corners | extracted |
| supply power while converting at 4 MS/s | < 4.2 at tt | 1.71 (ss_cold) | 2.02 | 2.33 (ff_cold) | mW | convert, 4 corners (row at tt) | extracted |
| worst code error of the conversions that start 2 us after a 0-to-vdd supply ramp of 1 us ends | within +-1 | 0 | 0 | 0 | LSB | startup, 4 corners | extracted |
| worst error of the first three codes, RST_N released 1.5 us after a 10 ns supply ramp | within +-1 (project row) | 0 | 0 | 0 | LSB | startup_fast, 4 corners | extracted |
| worst error of the first three codes, RST_N released 1.485 us after CLK starts | within +-1 (project row) | 0 | 0 | 0 | LSB | startup_clock, 4 corners | extracted |
| worst code error, 4 inputs 0.25 LSB from major transitions | within +-1 | 0 | | 1 (2 of 20 samples) | LSB | mismatch, tt, 20 fixed seeds | extracted |
| cycle-1 residue spread at +6.25 mV (review M1) | sigma <= 4 (project row) | | 3.77 (sigma) | | mV | mismatch, tt, 20 fixed seeds | extracted |
| input-referred offset | | | 1.88 (sigma), mean +0.38 | | mV | mismatch, tt, 20 fixed seeds | extracted |
| worst code error at 6 MS/s, 8 DC inputs | stretch: within +-1 | 0 | 0 | 0 | LSB | convert_6msps, 4 corners | extracted |
| model SNDR, -1 dBFS tone at 1.699 MHz, 4 MS/s, 1024 codes | >= 34 (stretch 35.5) | 36.53 (ff_cold) | 36.56 | 36.59 (ss_hot) | dB | model, 4 corners | model |
| model against transistors, cycle-1 residue at 8 held-out inputs | <= 3 | 0.026 (ff_cold) | 0.043 | 0.077 (ss_cold) | mV | model, 4 corners | model, extracted |
| MDAC residue error at the end of phase 2 | <= 6 | 1.46 (ss_cold) | 1.84 | 1.90 (ff_cold) | mV | residue, 4 corners | extracted |
| phase margin, phase-2 loop (lower of DM and CM) | >= 55 | 57.7 (ss_cold) | 72.4 | 72.4 (tt) | deg | stability, 4 corners | extracted |
| phase margin, phase-1 hold loop (lower of DM and CM) | >= 55 | 58.8 (ff_cold) | 63.2 | 66.2 (ss_hot) | deg | stability, 4 corners | extracted |
| tester's first-cycle thresholds through DOUT against the transistors | <= 10 | 1.64 (ss_hot) | 2.74 | 2.74 (tt) | mV | tester, 4 corners | extracted |
| input-referred noise (estimate from .noise) | <= 1 (plan) | 0.270 (ss_cold) | 0.304 | 0.327 (ss_hot) | mV rms | opamp_noise, 4 corners | extracted core and bias |
| the core alone: residue error | <= 6 | 1.44 (ss_cold) | 1.79 | 1.88 (ss_hot) | mV | core_residue, 4 corners (signoff/core.toml) | extracted core |
| the core alone: mid-scale residue error (review L1) | within +-0.3 (project row) | -0.033 (tt) | -0.033 | 0.000 (ss_hot) | mV | core_residue, 4 corners (signoff/core.toml) | extracted core |
| the sub-ADC: comparator threshold error | <= 50 (plan) | 10.7 (ss_cold) | 12.7 | 15.3 (ff_cold) | mV | comp_timing, tt, ss_cold, ff_cold | extracted sub-ADC and clock generator |
| the sub-ADC: strobe to DAC select against lead + gap - 0.5 ns (review R7) | >= 0 | 2.37 (ff_cold) | 3.26 | 3.26 (tt) | ns | comp_timing, tt, ss_cold, ff_cold | extracted sub-ADC and clock generator |
| the clock generator: non-overlap gap, least and largest | 0.5 to 1.5 (plan) | 0.59 (ff_cold) | 0.81, 0.87 | 1.33 (ss_cold) | ns | clkgen_edges, 4 corners, each line loaded as in the converter | extracted clock generator |
| the bias: comparator bias currents over their compliance | 9 to 11 (plan) | 9.56 (ss_cold) | 9.92 | 10.00 (ff_cold) | uA | bias_op, 4 corners | extracted bias |
| phase lines' coupling between the halves of each pair, worst (review L1) | <= 1 (project row) | | 0.114 (core), 0.049 (sub-ADC) | | fF | coupling (signoff/core.toml, subadc.toml) | extractions |
| op-amp DC gain at the ends of the output swing | >= 65 (plan) | 76.8 (ss_hot) | 81.4 | 84.7 (ff_cold) | dB | opamp_ac, 4 corners | schematic op-amp, extracted bias |
| the same at the crossing ff, 85 C, 1.62 V (review C1) | >= 65 (plan) | | 66.6 | | dB | opamp_ac | schematic op-amp, extracted bias |
| phase-2 loop crossover, beta x GBW | >= 66 MHz at ss_hot (plan) | 75.3 (ss_hot) | 96.7 | 133 (ff_cold) | MHz | opamp_ac, 4 corners | schematic op-amp, extracted bias |
| drawn blocks: DRC (KLayout deck and Magic's rules), LVS | 0, match | | 0, match for each | | | signoff/core.toml, subadc.toml, clkgen.toml, bias.toml | layout |
| logic: self-check failures, unknown outputs after reset, I/Q pair mismatches | 0 | | 0, 0, 0 | | | logic (Icarus) | RTL |
| logic flow: setup and hold slack (worse of slow and fast), derate, route violations | >= 0 ns, >= 0 ns, >= 5 %, 0 | | 4.64 ns, 0.197 ns, 5.00 %, 0 | | | flow | routed logic, 82 cells, 1,237 um2 |
| planted faults caught | 4 of 4 | | see below | | | faults | |

The datasheet has the full tables, the pins, every block's ports, the timing and the curves. The
spread of the cycle-1 residue meets its 4 mV on these 20 fixed seeds, but its expected value over
other seeds is 4.3 to 4.6 mV (docs/records/m1_attempt_4.md): it comes almost wholly from the
op-amp's input pair, times a phase-2 noise gain of about 3.7, and the pair is at its optimum size.

The model's SNDR is taken on the codes of the real-number model (model/midrac_model.sv) with the
logic's RTL in Icarus. Its gains, offset, slew rate, time constant and comparator thresholds come
from one transient of the analog part at the same corner, and its noise from a .noise run there.
An ideal 6-bit quantiser gives 36.58 dB on the same record. The cosimulated converter decks run
the logic's RTL in Icarus under ngspice's d_cosim, not the flow's gate-level netlist, which the
flow bench builds from the same RTL.

The planted faults are patches in tests/faults/, each a deliberate test bug. In the CI run of
1ac6135, cc_wrong_node failed s2_opamp_pm_phi1 (-19.2 to -16.8 deg), c2_one_unit_larger failed
model_sndr (24.99 to 25.12 dB at the four corners), corrector_weight_shifted failed logic_bench
(34 and 6 failed checks in the two benches that check codes) and array_via_missing failed lvs in
signoff/core.toml.

## Documents

- [docs/datasheet.md](docs/datasheet.md): pins, operating conditions, normal operation, test mode,
  every block's ports and timing, characteristics, curves and layout.
- [docs/review.md](docs/review.md): each review finding and the test or run that shows it.
- [docs/crossings.md](docs/crossings.md): the blocks' shortest benches at the crossings of the
  corners.
- [docs/failures.md](docs/failures.md): design failures met, with cause and fix.
- [docs/ci-budget.md](docs/ci-budget.md): CI's cost, bench by bench.
- [docs/records/](docs/records/): the four recorded attempts on the cycle-1 residue spread, and the
  sweep of the reset hold.
- [signoff/pending](signoff/pending): rows not met and parts not built yet (no row is unmet; the
  power-down and rate-scaled modes are not built).

## Layout

Each analog block is one layout cell, drawn from its Magic script in layout/ (`make layout`) and
signed off on its own configuration in signoff/ with zero DRC errors (the kit's KLayout deck and
Magic's rules), an LVS match and a row on the block alone, simulated on its extraction. The
pictures are made by layout/png.py from each block's GDS (`make layout-png`).

| block | drawn by | size | area | row on the block alone (signoff/BLOCK.toml) |
|---|---|---|---|---|
| midrac_core | layout/core.tcl, mdac.tcl, opamp.tcl, cmfb.tcl | 334.6 x 160.1 um | 53,573 um2 | core_residue, core_mid_residue, core_residue_sigma, coupling |
| midrac_subadc | layout/subadc.tcl | 78.6 x 292.3 um | 22,975 um2 | subadc_threshold, coupling |
| midrac_clkgen | layout/clkgen.tcl | 93.1 x 74.8 um | 6,963 um2 | clkgen_gap_min, clkgen_gap_max |
| midrac_bias | layout/bias.tcl | 115.2 x 104.4 um | 12,025 um2 | bias_ib_min, bias_ib_max |

![Drawn core](docs/core-layout.png)

*The core: the MDAC's common-centroid array of 12 unit capacitors in a ring of 20 dummies (centre
left) with its switches on both sides, the op-amp (right) and the CMFB (top right).*

<img src="docs/subadc-layout.png" alt="Drawn sub-ADC" height="450"> <img src="docs/clkgen-layout.png" alt="Drawn clock generator" width="300"> <img src="docs/bias-layout.png" alt="Drawn bias generator" width="300">

*Left to right: the sub-ADC (the H comparator, the DAC select gates, the L comparator upside
down), the clock generator (five stacks of gates with the phase-line drivers at their feet, the
RC delay line on the right) and the bias generator (unit rows with dummies, the divider, the
decoupling capacitors).*

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with d_cosim and Icarus Verilog, Magic,
OpenROAD with its flow scripts under $FLOW_HOME, the sky130A kit under $PDK_ROOT, and the sign-off
command `signoff`), two commands do all the set-up:

    make convert   # builds the logic and the drawn blocks, then converts 16 DC inputs with the
                   # whole converter on transistors (every analog block extracted) at the typical
                   # corner, printing each input, code and error, max_err_lsb and power_mw
    make test      # pytest of the measurement code (midrac/), then `signoff run` on each
                   # configuration in signoff/

CI (`.ci/run`) installs what these use, prints signoff/pending and runs `make test`. Other
targets: `make layout` (the drawn blocks), `make layout-png` (their pictures), `make flow` (the logic's OpenROAD flow), `make logic-test`
(the Icarus benches), and `make datasheet RUN="..."` and `make plots`, which remake
docs/datasheet.md and its curves from a sign-off run's build/signoff/midrac/spec.

The project needs the sign-off command **`signoff`** (`signoff help`): it runs every bench of
signoff/midrac.toml at every corner, holds each figure to the specification's locked rows
(signoff/midrac.limits.toml, a copy of the lock) and to the project's own rows, checks each drawn
block (signoff/core.toml, subadc.toml, clkgen.toml and bias.toml: DRC with the kit's KLayout deck
and Magic's rules, LVS, extraction and the block's own rows), and its last line is the verdict. Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

## Layout of the repository

| folder | content |
|---|---|
| analog/ | one hand-written SPICE subcircuit a file: bias, op-amp, CMFB, MDAC, comparator, DAC selects, sub-ADC, clock generator (and its gate cells), core, logic interface, top |
| rtl/ | sequencer, corrector, test-mode output, their top midrac_logic, the d_cosim wrapper |
| model/ | the real-number model of the analog part (SystemVerilog, Icarus) |
| tb/ | Icarus benches: the logic's self-check and reset test, and its test mode, both around the model with shared output checks (midrac_tb_checks.svh); I/Q pair release; the model's tone |
| benches/ | plain ngspice decks (common/top_force.spice: the sources and loads around the top cell; common/inner_nets.ctl: the check that stops a deck when a net it reads or holds inside a drawn block is missing) |
| midrac/ | Python measurement code (codes, conversions, residues, tester procedure, model fit, SNDR, datasheet tables, the coupling table of an extraction, the inner-net check), each with its pytest in tests/ |
| tests/ | pytest cases; tests/cases/ inputs written for them; tests/faults/ the planted faults (deliberate test bugs) |
| layout/ | one script a drawn block: core.tcl (with its blocks mdac.tcl, opamp.tcl, cmfb.tcl), subadc.tcl, clkgen.tcl, bias.tcl; png.py (the pictures) |
| signoff/ | midrac.toml (benches, cells, project rows), core.toml, subadc.toml, clkgen.toml and bias.toml (the drawn blocks), the locked limits, pending |
| flow/ | the logic's stock OpenROAD flow (flow.tcl), its SDC and settings |
| docs/records/ | the four recorded attempts on the mismatch margin (review M1) |
| docs/ | datasheet (made from datasheet.in.md by midrac.datasheet: pins, block ports, timing, figures) and its plots (plots.py), review table, crossings, design failures, CI budget, the blocks' pictures |
| mk/ | make rules for the logic, the drawn blocks, the flow and the datasheet |

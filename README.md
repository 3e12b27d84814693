# Midrac

Midrac is a 6-bit, 4 MS/s fully differential cyclic ADC for the I and Q baseband of a
low-power narrowband receiver, on SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd logic cells). It is
a merged-phase 1.5-bit design: the external sampling of the input and the first internal
sampling share one phase, so a conversion takes five cycles of a 20 MHz clock, and one op-amp
does both the sample-and-hold and the residue gain of two (Vres = 2 Vin - D Vref, D in {-1, 0, +1},
thresholds at +-Vref/4). The corrector adds the five redundant decisions with weights 16, 8, 4, 2, 1
into a code 0..62. Input 1.6 V peak-to-peak differential around 0.8 V; Vref = VREFP - VREFN =
0.8 V; LSB 25 mV; supply 1.62-1.98 V; -40 to 85 C.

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
              |    sequencer (FIRST), corrector (H,L -> DOUT), ------------------------------->  |--> DOUT[5:0], DVALID
 IREF ------->|--> midrac_bias: VBP, VBPC, VBNC, VCMB, VCMI, comparator currents                 |
 VREFP,VREFN >|--> reference decoupling (MIM) --> DAC selects, comparators, CMFB                 |
              +------------------------------------------------------------------------------+
```

Cycle 1's phase 1 (P3) samples the input onto C1, C2 and both comparators at once while the
op-amp is reset; the comparators decide at P1C's fall, about 4 ns before the top plates open.
Each phase 2 then forms the residue, which C3 holds through the next phase 1 while it is sampled
and compared again. The blocks are one subcircuit a file in analog/, each size with its reason
beside the device.

## Pins

| pin | dir | level | note |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | |
| VINP, VINN | in | CM 0.8 V, +-0.4 V each | sampled in cycle 1's phase 1 (P3), ~1.1 pF a side (estimate: C1 + C2, comparator inputs, switch junctions) |
| VREFP, VREFN | in | 1.2 V, 0.4 V | decoupled on chip (10.9 pF each) |
| IREF | in | 10 uA into the pin | |
| CLK | in | 20 MHz, 50 %, 0-VDD | phase 1 = CLK high |
| RST_N | in | 0-VDD, active low | hold low until supply and bias settle; release while CLK is high, >= 2 ns after its rising edge and >= 5 ns before its falling edge, so that converters sharing CLK and RST_N (I and Q) leave reset on the same edge |
| TEST | in | 0-VDD | test mode select; the test-mode output is not built yet (signoff/pending: test_mode) |
| DOUT[5:0] | out | 0-VDD | code, offset binary 0..62, 31 = mid-scale; ideal code = clamp(round(Vin / 25 mV) + 31, 0, 62) |
| DVALID | out | 0-VDD | high for one clock period with each new code, 4-5 clock periods after the sample |

## Results

Schematic (no block is drawn yet), every analog block on transistors, the logic cosimulated
(Icarus through ngspice's d_cosim). Each figure names its bench and corner; the corners are tt
(1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C), ff_cold (1.98 V, -40 C).

Figures from `signoff run signoff/midrac.toml` in CI (a clean clone of commit 1ec072c, all four
corners; SIGNOFF OPEN, every failing row on signoff/pending), schematic netlists; min and max are over the corners (or the 20 mismatch samples), typ is tt.

| figure | specification | min | typ | max | unit | bench |
|---|---|---|---|---|---|---|
| resolution | 6 bit | | 63 levels | | | design |
| worst code error, 16 DC inputs at 4 MS/s (logic cosimulated) | within +-1 | 0 | 0 | 0 | LSB | convert, 4 corners |
| supply power while converting at 4 MS/s | < 4.2 at tt | 1.55 (ss_cold) | 1.83 | 2.10 (ff_cold) | mW | convert, 4 corners (row at tt) |
| worst code error after a 0-to-vdd supply ramp in 1 us | within +-1 | 0 | 0 | 0 | LSB | startup, 4 corners |
| worst code error, 4 inputs 0.25 LSB from major transitions, mismatch | within +-1 | 0 | | 1 | LSB | mismatch, tt, 20 fixed seeds |
| worst code error at 6 MS/s (30 MHz clock), 8 DC inputs | stretch: within +-1 | 0 | 0 | 0 | LSB | convert_6msps, 4 corners |
| MDAC residue error at the end of phase 2 | <= 6 | 0.167 (ss_cold) | 0.376 | 0.55 (ss_hot) | mV | residue, 4 corners |
| phase margin, phase-2 loop (lower of DM and CM) | >= 55 | 69.8 (ff_cold) | 72.1 | 74.0 (ss_hot) | deg | stability, 4 corners |
| phase margin, phase-1 hold loop (lower of DM and CM) | >= 55 | 62.2 (ff_cold) | 67.7 | 69.2 (ss_hot) | deg | stability, 4 corners |
| tester's first-cycle thresholds against the transistors | <= 10 | 2.27 (tt) | 2.27 | 2.74 (ss_hot, ss_cold, ff_cold) | mV | tester, 4 corners |
| comparator threshold error against +-Vref/4 | <= 50 (plan) | 0.024 (ss_cold) | 0.122 | 0.219 (ff_cold) | mV | comp_timing, 4 corners |
| op-amp DC gain at the ends of the output swing | >= 65 (plan) | 69.4 (ss_hot) | 73.2 | 79.6 (ss_cold) | dB | opamp_ac, 4 corners |
| op-amp GBW (phase-2 load) | ~190 (plan) | 162 (ss_hot) | 208 | 279 (ff_cold) | MHz | stability, 4 corners |
| comparator bias current over 0.3-1.2 V | 10 +-10 % (plan) | 9.56 (ss_cold) | 9.92 | 10.0 (ff_cold) | uA | bias_op, 4 corners |
| MDAC's own residue error (ideal op-amp fixture) | <= 2.6 (plan budget) | 0.038 (ss_hot) | 0.161 | 0.286 (ff_cold) | mV | mdac_ideal, 4 corners |
| non-overlap between phases at the switch gates | 0.5-1.5 (plan) | 0.58 (ff_cold) | 0.83 | 1.32 (ss_cold) | ns | clkgen_edges, 4 corners |
| output common mode, 2 uA of first-stage imbalance a side | 0.8 +-0.03 (plan) | 0.782 (ss_hot) | 0.785 | 0.800 (ss_cold) | V | opamp_settle, 4 corners |
| real-number model SNDR, model residue agreement | >= 34 dB, <= 3 mV | | | | | not built (signoff/pending) |
| logic: self-check failures, unknown outputs after reset, I/Q pair mismatches | 0 | | 0, 0, 0 | | | logic (Icarus) |
| logic flow slack, derate, route | >= 0 ns, >= 5 %, 0 | | | | | not built (signoff/pending) |

Noise is not in the table above, because ngspice's devices are silent in transient. It is
estimated by benches/opamp_noise.sp from a .noise analysis of the op-amp and switches held in
phase 2, referred to the input, plus the kT/C of C1 + C2 on both sides (row noise_input, plan:
<= 1 mV rms). On the extracted core it gives 0.297 mV rms at tt, 0.322 at ss_hot, 0.267 at
ss_cold and 0.269 at ff_cold (opamp_noise, `signoff sim` at each corner, the drawn core of
commit a899bf0).

What is not met or not built yet is listed, with its reason and best figure, in
[signoff/pending](signoff/pending); the review findings and their runs are in
[docs/review.md](docs/review.md), design failures met in [docs/failures.md](docs/failures.md),
and CI's time budget in [docs/ci-budget.md](docs/ci-budget.md).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with d_cosim and Icarus Verilog, the
sky130A kit under $PDK_ROOT, and the sign-off command `signoff`), two commands do all the set-up:

    make convert   # builds the logic, then converts 16 DC inputs with the whole converter on
                   # transistors at the typical corner, printing each input, code and error,
                   # max_err_lsb and power_mw
    make test      # pytest of the measurement code (midrac/), then `signoff run` on each
                   # configuration in signoff/

CI (`.ci/run`) installs what these use, prints signoff/pending and runs `make test`.

The project needs the sign-off command **`signoff`** (`signoff help`): it runs every bench of
signoff/midrac.toml at every corner, holds each figure to the specification's locked rows
(signoff/midrac.limits.toml, a copy of the lock) and to the project's own rows, and its last line
is the verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
is on signoff/pending, which is the state of this project while parts are still to be built.

## Layout of the repository

| folder | content |
|---|---|
| analog/ | one hand-written SPICE subcircuit a file: bias, op-amp, CMFB, MDAC, comparator, DAC selects, sub-ADC, clock generator (and its gate cells), core, logic interface, top |
| rtl/ | sequencer, corrector, their top midrac_logic (TEST on its port list), the d_cosim wrapper |
| tb/ | Icarus benches of the logic: self-check and reset test, I/Q pair release |
| benches/ | plain ngspice decks (common/top_force.spice: the sources and loads around the top cell) |
| midrac/ | Python measurement code (codes, conversions, residues, tester procedure), each with its pytest in tests/ |
| tests/ | pytest cases; tests/cases/ inputs written for them |
| signoff/ | midrac.toml (benches, cells, project rows), the locked limits, pending |
| docs/ | review table, design failures, CI budget |
| mk/ | make rules for the logic |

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

The core (midrac_core: MDAC, op-amp and CMFB) is drawn: layout/core.tcl places the kit's Magic
device generators and straight wires, and every converter bench simulates its extraction. The
op-amp's output pins (OAP, OAN) leave the core apart from the network's output nets (OUTP, OUTN);
the top cell joins them, and the stability bench cuts the loop there.

![Drawn core](docs/core-layout.png)

*The drawn core, 334.6 x 160.1 um (53,573 um2): the MDAC's common-centroid array of 12 unit MIMs
in a ring of 20 dummies (centre left) with its switches on both sides, the op-amp (right) and the
CMFB (top right). Made by layout/png.py from build/layout/midrac_core.gds (`make layout-png`).*

Cycle 1's phase 1 (P3) samples the input onto C1, C2 and both comparators at once while the
op-amp is reset; the comparators decide at P1C's fall, about 4 ns before the top plates open.
Each phase 2 then forms the residue, which C3 holds through the next phase 1 while it is sampled
and compared again. The blocks are one subcircuit a file in analog/, each size with its reason
beside the device.

## Results

Every figure below is from one CI run, `.ci/run` on a clean clone of commit 2b4b410 on this
project's 8-core machine; the run of commit 6cbfd61 gave every one of its 190 figures the same.
In that run `signoff run signoff/core.toml` ended SIGNOFF PASS, and `signoff run
signoff/midrac.toml` ended SIGNOFF OPEN: every row was met and every planted fault
caught, except the project row m1_residue_sigma, which is on signoff/pending and recorded as out
of reach after three attempts. The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C), ss_cold
(1.62 V, -40 C) and ff_cold (1.98 V, -40 C). Min and max are over the corners or the 20 mismatch
samples, and typ is tt.

The netlist column says what was simulated. "Extracted core" is the drawn core's extraction
(Magic, capacitance only, parallel fingers merged) with the blocks outside the core on their
schematics. signoff's spec/values.csv marks these runs "schematic" because those other blocks are
not drawn, and its notes name every block simulated from its schematic, the core among none of
them. The mismatch row therefore runs on the extraction, which is stricter than the schematic
that the specification names. "Model" is the real-number model with its parameters fitted to the
extracted core at that corner.

| figure | specification | min | typ | max | unit | bench | netlist |
|---|---|---|---|---|---|---|---|
| worst code error, 16 DC inputs at 4 MS/s, logic cosimulated | within +-1 | 0 | 0 | 1 (ff_cold) | LSB | convert, 4 corners | extracted core |
| supply power while converting at 4 MS/s | < 4.2 at tt | 1.61 (ss_cold) | 1.91 | 2.19 (ff_cold) | mW | convert, 4 corners (row at tt) | extracted core |
| worst code error after a 0-to-vdd supply ramp in 1 us | within +-1 | 0 | 0 | 0 | LSB | startup, 4 corners | extracted core |
| worst code error, 4 inputs 0.25 LSB from major transitions | within +-1 | 0 | | 1 (6 of 20 samples) | LSB | mismatch, tt, 20 fixed seeds | extracted core |
| cycle-1 residue spread at +6.25 mV (review M1) | sigma <= 4 (project row) | | 5.57 (sigma) | | mV | mismatch, tt, 20 fixed seeds | extracted core, **unmet, pending** |
| the same with the core on its schematic | sigma <= 4 (project row) | | 4.37 (sigma) | | mV | mismatch, tt, 20 fixed seeds, timed signoff run without the core's layout (CI clone of 2b4b410) | schematic |
| input-referred offset | | | 2.79 (sigma), mean +0.21 | | mV | mismatch, tt, 20 fixed seeds | extracted core |
| worst code error at 6 MS/s, 8 DC inputs | stretch: within +-1 | 0 | 0 | 0 | LSB | convert_6msps, 4 corners | extracted core |
| model SNDR, -1 dBFS tone at 1.699 MHz, 4 MS/s, 1024 codes | >= 34 (stretch 35.5) | 36.67 (ff_cold) | 36.67 | 36.69 (ss_hot) | dB | model, 4 corners | model |
| model against transistors, cycle-1 residue at 8 held-out inputs | <= 3 | 0.033 (ss_cold) | 0.090 | 0.096 (ss_hot) | mV | model, 4 corners | model, extracted core |
| MDAC residue error at the end of phase 2 | <= 6 | 2.27 (ss_cold) | 2.84 | 3.12 (ff_cold) | mV | residue, 4 corners | extracted core |
| residue error of the core alone | <= 6 | 2.21 (ss_cold) | 2.80 | 3.08 (ff_cold) | mV | core_residue, 4 corners | extracted core |
| phase margin, phase-2 loop (lower of DM and CM) | >= 55 | 58.3 (ss_cold) | 70.9 | 70.9 (tt) | deg | stability, 4 corners | extracted core |
| phase margin, phase-1 hold loop (lower of DM and CM) | >= 55 | 58.2 (ff_cold) | 62.5 | 65.2 (ss_hot) | deg | stability, 4 corners | extracted core |
| tester's first-cycle thresholds through DOUT against the transistors | <= 10 | 2.27 (ss_cold) | 2.27 | 2.73 (ss_hot) | mV | tester, 4 corners | extracted core |
| input-referred noise (estimate from .noise) | <= 1 (plan) | 0.267 (ss_cold) | 0.297 | 0.322 (ss_hot) | mV rms | opamp_noise, 4 corners | extracted core |
| op-amp DC gain at the ends of the output swing | >= 65 (plan) | 76.0 (ss_hot) | 80.5 | 83.7 (ff_cold) | dB | opamp_ac, 4 corners | schematic |
| the same at the crossing ff, 85 C, 1.62 V (review C1) | >= 65 (plan) | | 66.3 | | dB | opamp_ac | schematic |
| phase-2 loop crossover, beta x GBW | >= 66 MHz at ss_hot (plan) | 75.5 (ss_hot) | 96.7 | 132 (ff_cold) | MHz | opamp_ac, 4 corners | schematic |
| drawn core: DRC (KLayout deck and Magic's rules), LVS, area | 0, match | | 0, match, 53,573 um2 | | | signoff/core.toml | layout |
| logic: self-check failures, unknown outputs after reset, I/Q pair mismatches | 0 | | 0, 0, 0 | | | logic (Icarus) | RTL |
| logic flow: setup and hold slack (worse of slow and fast), derate, route violations | >= 0 ns, >= 0 ns, >= 5 %, 0 | | 4.64 ns, 0.197 ns, 5.00 %, 0 | | | flow | routed logic, 82 cells, 1,237 um2 |
| planted faults caught | 4 of 4 | | see below | | | faults | |

The datasheet has the full tables, the pins, the timing and the curves. The converter's one code
error at ff_cold is input -364 mV read as code 17, 1.5 mV from the 16|17 transition and within
the +-1 LSB of the row. It comes with the drawn core's residue offset of +1.0 to +1.3 mV at
mid-scale (core_residue, extracted, 0 on the schematic).

The model's SNDR is taken on the codes of the real-number model (model/midrac_model.sv) with the
logic's RTL in Icarus. Its gains, offset, slew rate, time constant and comparator thresholds come
from one transient of the analog part at the same corner, and its noise from a .noise run there.
An ideal 6-bit quantiser gives 36.58 dB on the same record. The cosimulated converter decks run
the logic's RTL in Icarus under ngspice's d_cosim, not the flow's gate-level netlist, which the
flow bench builds from the same RTL.

The planted faults are patches in tests/faults/, each a deliberate test bug. In the CI run of
2b4b410, cc_wrong_node failed s2_opamp_pm_phi1 (-19.4 to -17.0 deg), c2_one_unit_larger failed
model_sndr (25.06 to 25.11 dB at the four corners), corrector_weight_shifted failed logic_bench
(34 and 6 failed checks in the two benches that check codes) and array_via_missing failed lvs in
signoff/core.toml.

What is not met is listed, with its reason and best figure, in [signoff/pending](signoff/pending).
The review findings and their runs are in [docs/review.md](docs/review.md), the crossings of the
corners in [docs/crossings.md](docs/crossings.md), design failures in
[docs/failures.md](docs/failures.md), and CI's cost in [docs/ci-budget.md](docs/ci-budget.md).

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with d_cosim and Icarus Verilog, Magic,
OpenROAD with its flow scripts under $FLOW_HOME, the sky130A kit under $PDK_ROOT, and the sign-off
command `signoff`), two commands do all the set-up:

    make convert   # builds the logic and the drawn core, then converts 16 DC inputs with the
                   # whole converter on transistors (the core extracted) at the typical corner,
                   # printing each input, code and error, max_err_lsb and power_mw
    make test      # pytest of the measurement code (midrac/), then `signoff run` on each
                   # configuration in signoff/

CI (`.ci/run`) installs what these use, prints signoff/pending and runs `make test`. Other
targets: `make layout` (the drawn core), `make flow` (the logic's OpenROAD flow), `make logic-test`
(the Icarus benches), and `make datasheet RUN="..."` and `make plots`, which remake
docs/datasheet.md and its curves from a sign-off run's build/signoff/midrac/spec.

The project needs the sign-off command **`signoff`** (`signoff help`): it runs every bench of
signoff/midrac.toml at every corner, holds each figure to the specification's locked rows
(signoff/midrac.limits.toml, a copy of the lock) and to the project's own rows, checks the drawn
core (signoff/core.toml: DRC with the kit's KLayout deck and Magic's rules, LVS, extraction and
the core's own residue row), and its last line is the verdict. Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending.

## Pins

The top cell midrac (analog/midrac.spice) takes its pins in the order VINP, VINN, VREFP, VREFN,
IREF, CLK, RST_N, TEST, DOUT5 to DOUT0, DVALID, VDD, VSS.

| pin | dir | level | note |
|---|---|---|---|
| VDD, VSS | supply | 1.62-1.98 V | |
| VINP, VINN | in | CM 0.8 V, +-0.4 V each | sampled in cycle 1's phase 1 (P3), ~1.1 pF a side (estimate: C1 + C2, comparator inputs, switch junctions) |
| VREFP, VREFN | in | 1.2 V, 0.4 V | decoupled on chip (10.9 pF each) |
| IREF | in | 10 uA into the pin | |
| CLK | in | 20 MHz, 50 %, 0-VDD | phase 1 = CLK high |
| RST_N | in | 0-VDD, active low | hold low until supply and bias settle; release while CLK is high, >= 2 ns after its rising edge and >= 5 ns before its falling edge, so that converters sharing CLK and RST_N (I and Q) leave reset on the same edge |
| TEST | in | 0-VDD | test mode select: every phase 1 samples the input, and DOUT = {0000, H1, L1} carries the first-cycle decisions of the last phase 1, with DVALID high, from 3.5 clock periods after the falling CLK edge that first samples TEST high |
| DOUT[5:0] | out | 0-VDD | code, offset binary 0..62, 31 = mid-scale, DOUT5 most significant; ideal code = clamp(round(Vin / 25 mV) + 31, 0, 62) |
| DVALID | out | 0-VDD | high for one clock period with each new code, 4-5 clock periods after the sample |

## Blocks

Each analog block is one subcircuit in analog/, and its ports are listed below in the order of its
.subckt line. Phase lines and selects swing 0-VDD, and VDD is 1.62-1.98 V on every block.

### midrac_analog (analog part)

The analog part holds the bias, core, sub-ADC, clock generator and reference decoupling with the
wire loads of the nets they share. Benches that run it without the logic drive FIRST themselves.

| port | direction | level | function |
|---|---|---|---|
| VINP, VINN | in | CM 0.8 V, +-0.4 V each | input |
| VREFP, VREFN | in | 1.2 V, 0.4 V | references, decoupled here (10.9 pF each) |
| IREF | in | 10 uA into the pin | bias reference, sunk by midrac_bias |
| CLK | in | 20 MHz, 50 %, 0-VDD | clock |
| FIRST | in | 0-VDD | from the logic: the next phase 1 is cycle 1's (P3) |
| CLKO | out | 0-VDD | buffered clock for the logic |
| H, L | out | 0-VDD | decisions at +Vref/4 and -Vref/4, held through phase 2 |
| OUTP, OUTN | i/o | CM 0.8 V | the core's output nets (residue) |
| OAP, OAN | out | CM 0.8 V | op-amp output pins, joined to OUTP, OUTN by the top cell |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground |

### midrac_bias (bias generator)

IREF is sunk in an NMOS diode, and NMOS mirrors feed the PMOS wide-swing cascode reference from
which every sourced current is copied. The generator draws about 61 uA besides IREF.

| port | direction | level | function |
|---|---|---|---|
| IREF | in | 10 uA into the pin, pin at ~0.68 V | reference current |
| VBP | out | 10 uA in W/L = 5/0.5 at Vsd ~0.25 V | PMOS current-source gate |
| VBPC | out | 0.5 x V(VD), ~0.33 V | op-amp first-stage PMOS cascode gate |
| VBNC | out | ~1.1 V | op-amp first-stage NMOS cascode gate |
| VCMB | out | Vgs of a replica of the op-amp's MNC | CMFB control level |
| VCMI | out | 0.6 x V(VD), ~0.40 V, 67 kohm source, 4 pF decoupling | op-amp input common mode |
| IBH, IBL | out | 10 uA sourced, compliance 0.3-1.2 V at VDD = 1.62 V | comparator bias currents |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground |

### midrac_clkgen (clock generator)

A CLK buffer, an RC delay line of ~4.1 ns at tt and a cross-coupled NOR pair make the phases, and
a driver with a complement serves each phase line. The gate cells midrac_clkgen_inv, _invlvt,
_nand2 and _nor2 and the line driver midrac_clkgen_drv are its leaf cells. Every output swings
VSS-VDD with 10-90 % edges of 0.3 ns or less into the load given.

| port | direction | level | function |
|---|---|---|---|
| CLK | in | 20 MHz, 50 %, 0-VDD, through 50 ohm with 1 ns edges | clock pin, phase 1 = CLK high |
| FIRST | in | 0-VDD, changes ~1 ns after CLK falls | high from the CLK fall that starts cycle 5's phase 2 to the one that starts cycle 1's |
| CLKO | out | ~10 fF, 0.3 ns after CLK at tt | buffered clock for the logic |
| P1, P1B | out | 250 fF each | phase 1 (C1 bottom-plate TGs, C3 hold switch) |
| P1E, P1EB | out | 120 fF each | early phase 1 (top plates to VCMI) |
| P1C, P1CB | out | 60 fF each | comparator phase, falls at the strobe |
| P2, P2B | out | 250 fF each | phase 2 (flip-around, top plates to X, DAC selects) |
| P3, P3B | out | 150 fF each | P1.FIRST_L: input sampling and op-amp reset in cycle 1 |
| P1I, P1IB | out | 100 fF each | P1.notFIRST_L: residue sampling in cycles 2-5 |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground |

Each phase ends about 4.5 ns after its CLK edge, in this order:

| edge | time |
|---|---|
| P1C falls | 0.3-1 ns after CLK falls (from the undelayed clock) |
| P1E falls | 3-6 ns after P1C falls (the delayed clock) |
| P1, P3, P1I fall | 0.2-0.6 ns after P1E falls |
| P2 rises | 0.5-1.5 ns after P1 falls |
| P2 falls | ~4.5 ns after CLK rises |
| P1 family rises (P1C with it) | 0.5-1.5 ns after P2 falls |

FIRST is latched while P2 is high (FIRST_L), so P3 and P1I cannot glitch in phase 1.

### midrac_core (drawn core)

The core holds the MDAC, the op-amp and its CMFB. The op-amp is reset in P3 (RST = P3).

| port | direction | level | function |
|---|---|---|---|
| VINP, VINN | in | CM 0.8 V, 0.4-1.2 V each | converter input through S3 |
| OUTP, OUTN | i/o | CM 0.8 V, 0.4-1.2 V each | the network's output nets (C3 bottoms, S1i, S2f, CMFB sense), the residue |
| OAP, OAN | out | CM 0.8 V, 0.4-1.2 V each | op-amp output pins, joined to OUTP, OUTN by the level above |
| BP, BN | i/o | 0.4-1.2 V each | sample bus (C2 bottoms), to the comparator inputs |
| VREFP, VREFN | in | 1.2 V, 0.4 V | references, decoupled at the top |
| VCMI | in | ~0.40 V | op-amp input common mode |
| VBP, VBPC, VBNC, VCMB | in | from midrac_bias | op-amp sources and cascodes, CMFB level |
| P1 ... P1IB | in | 0-VDD | phases from midrac_clkgen |
| SH ... SNLB | in | 0-VDD | phase-2 DAC selects from midrac_subadc |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground |

### midrac_mdac (MDAC)

Per side, C2 (2 units) sits on the sample bus, C1 = C1a + C1b (1 unit each) joins it through TGs on
P1, and C3 (2 units) holds the residue in phase 1. A unit is a 200 fF MIM capacitor. The residue at
the end of phase 2 is OUT = 2 VIN - D VREF with D = H + L - 1.

| port | direction | level | function |
|---|---|---|---|
| VINP, VINN | in | CM 0.8 V, 0.4-1.2 V each, through 50 ohm | converter input |
| OUTP, OUTN | in | CM 0.8 V, 0.4-1.2 V each | op-amp outputs, C3 bottoms and the OUT side of S1i, S2f |
| XP, XN | i/o | ~VCMI | op-amp inputs (summing nodes) |
| BP, BN | i/o | 0.4-1.2 V each | sample bus (C2 bottoms) |
| VREFP, VREFN | in | 1.2 V, 0.4 V | references |
| VCMI | in | ~0.40 V | op-amp input common mode |
| P1, P1B | in | 0-VDD | phase 1 |
| P1E, P1EB | in | 0-VDD | early phase 1 (P1EB is not used) |
| P2, P2B | in | 0-VDD | phase 2 |
| P3, P3B | in | 0-VDD | phase 1 of cycle 1 (sampling, reset) |
| P1I, P1IB | in | 0-VDD | phase 1 of cycles 2-5 |
| SH, SHB, SNH, SNHB, SL, SLB, SNL, SNLB | in | 0-VDD | DAC selects SH = P2.H, SNH = P2.notH, SL = P2.L, SNL = P2.notL, each with its complement |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground (pfet bodies on VDD, nfet bodies on VSS) |

### midrac_opamp (op-amp)

The op-amp is a PMOS-input telescopic cascode first stage with an NMOS common-source second stage
and cascode Miller (Ahuja) compensation. The CMFB drives CMC, which sets the first-stage sinks through
an inverting branch. While RST is high, TGs short OUTP to OUTN and GP to GN. It draws 0.85 mA at tt
(0.81-0.89 mA over the corners, opamp_ac).

| port | direction | level | function |
|---|---|---|---|
| INP, INN | in | CM = VCMI ~0.40 V | inputs (XP, XN), with OUTP - OUTN = -A0 (INP - INN) |
| OUTP, OUTN | out | CM 0.80 V, 0.4-1.2 V each | outputs |
| CMC | in | ~VCMB + (output CM - 0.8 V) | CMFB control |
| RST, RSTB | in | 0-VDD, active high | reset (P3) and its complement |
| VBP | in | from midrac_bias | PMOS current-source gate |
| VBPC, VBNC | in | from midrac_bias | first-stage PMOS and NMOS cascode gates |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground |

### midrac_cmfb (common-mode feedback)

The sense capacitors put the outputs onto CMC. The refresh capacitors are charged to VREFP - VCMB
and VREFN - VCMB in phase 2 and are put across the outputs and CMC in phase 1, which holds the
output common mode at (VREFP + VREFN)/2 = 0.8 V. A 0.2 V output-CM error is inside +-30 mV after
4-5 cycles (0.25 us).

| port | direction | level | function |
|---|---|---|---|
| OUTP, OUTN | in | 0.4-1.2 V each | op-amp outputs |
| CMC | out | ~VCMB | control node to the op-amp |
| VCMB | in | ~0.8 V | control level from midrac_bias |
| VREFP, VREFN | in | 1.2 V, 0.4 V | references |
| P1, P1B | in | 0-VDD | phase 1 (connect) |
| P2, P2B | in | 0-VDD | phase 2 (refresh) |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground (switch bodies) |

### midrac_subadc (sub-ADC)

Two comparators decide H = [VBP - VBN > +Vref/4] and L = [VBP - VBN > -Vref/4] at P1C's fall and hold
them until the next strobe. The DAC select gates (midrac_dacsel) form the MDAC's selects from a
delayed copy of P2, so that the MDAC's TP->X switch opens before any reference switch.

| port | direction | level | function |
|---|---|---|---|
| BP, BN | in | 0.4-1.2 V each | sample bus, tracked in phase 1 |
| VREFP, VREFN | in | 1.2 V, 0.4 V | thresholds, comparator top-plate reset level (VREFN) |
| IBH, IBL | in | 10 uA each into the pin | comparator H and L bias |
| P1, P1B | in | 0-VDD | phase 1 |
| P1C, P1CB | in | 0-VDD | strobe (P1CB is not used) |
| P2, P2B | in | 0-VDD | phase 2 |
| H, L | out | 0-VDD | decisions, valid ~2 ns after the strobe until the next one |
| SH ... SNLB | out | 0-VDD | DAC selects, as at midrac_mdac |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground |

### midrac_comp (comparator)

A switched-capacitor threshold network sets VTH = (VRA - VRB)(2 CR/CI - 1) = +Vref/4, a static
preamplifier drives a PMOS-input StrongARM latch, and a NAND SR latch holds the decision. Swapping
VRA and VRB gives -Vref/4. Outside the decision window the comparator has one DC state, Q = 0.

| port | direction | level | function |
|---|---|---|---|
| INP, INN | in | 0.4-1.2 V each | sample bus, tracked while P1 is high |
| VRA, VRB | in | 1.2 V, 0.4 V (swapped for -Vref/4) | threshold references |
| VLO | in | 0.4 V (VREFN) | top-plate reset level |
| IB | in | 10 uA into the pin | bias current |
| P1, P1B | in | 0-VDD | phase 1 (track) |
| P1C, P1CB | in | 0-VDD | strobe, reset while high, decides at the fall (P1CB is not used) |
| P2, P2B | in | 0-VDD | phase 2 (threshold network reset) |
| Q, QB | out | 0-VDD, valid ~2 ns after the strobe | decision (1: INP - INN > VTH) and its complement |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground |

### midrac_dacsel (DAC select gates)

| port | direction | level | function |
|---|---|---|---|
| P2 | in | 0-VDD | phase 2 |
| H, HB, L, LB | in | 0-VDD | comparator decisions and their complements |
| SH, SHB, SNH, SNHB, SL, SLB, SNL, SNLB | out | 0-VDD | SH = P2.H, SNH = P2.notH, SL = P2.L, SNL = P2.notL with complements (the ..B lines drive the VREFP pfets, ~35 fF, and the true lines the VREFN nfets, ~10 fF) |
| VDD, VSS | supply | 1.62-1.98 V | supply, ground |

### midrac_logic (logic)

The logic is the SystemVerilog module midrac_logic in rtl/, made of the sequencer midrac_seq, the
corrector midrac_corr and the test-mode output midrac_testmux. In the converter it runs in Icarus
under ngspice's d_cosim behind kit cells (analog/midrac_logic_if.spice). That subcircuit has the
same ports in the same order, with CLKO in place of CLK, followed by VDD and VSS for its kit cells.

| port | direction | level | function |
|---|---|---|---|
| CLK | in | 20 MHz, 0-VDD | converter clock, CLKO of midrac_clkgen |
| RST_N | in | 0-VDD, active low | reset, asserted asynchronously |
| TEST | in | 0-VDD | test mode select, static during a test |
| H, L | in | 0-VDD | sub-ADC decisions at +Vref/4 and -Vref/4, held from ~2 ns after each strobe |
| FIRST | out | 0-VDD | to midrac_clkgen, high when the next phase 1 is cycle 1's (P3) |
| DOUT[5:0] | out | 0-VDD | code, offset binary 0..62 with 31 = mid-scale, or {0000, H1, L1} in test mode |
| DVALID | out | 0-VDD | high for one clock period with each new code, and high throughout test mode |

Every output is defined from the moment RST_N is low, with FIRST = 1, DOUT = 0 and DVALID = 0. Every
phase 1 in reset is a P3, so the op-amp stays reset. You must release RST_N while CLK is high, at
least 2 ns after its rising edge and at least 5 ns before its falling edge (5 ns of setup to the
falling edge that samples it and 27 ns of hold from the falling edge before). A two-flop
synchroniser on the falling edge takes the release. Because the window is much wider than the flops'
setup and hold and a clock skew of +-0.5 ns between converters (tb/midrac_pair_tb.sv), converters
that share CLK and RST_N (I and Q) leave reset on the same edge.

The sequencer changes state only on the falling CLK edges, each of which starts a phase 2. If the
falling edge that first samples the release is edge 0, cycle 1's phase 2 starts on edge 2 and the
first code comes 6.5 clock periods after edge 0. FIRST is high for one period in five, from the
falling edge that starts cycle 5's phase 2 to the one that starts cycle 1's, and midrac_clkgen
latches it while P2 is high. The corrector takes H and L on the rising edges, each of which ends a
phase 2. DOUT and DVALID change only on rising edges. Each code is registered into DOUT on the
rising edge that ends cycle 5's phase 2, half a period after FIRST rises, with DVALID high for that
one period, and DOUT holds it until the next code 250 ns later.

TEST is synchronised like RST_N, and while it is high the sequencer holds its reset state, so
every phase 1 is a P3. Leaving test mode is a release. Edge 0 is the falling CLK edge that first
samples a change of TEST (with TEST high through a reset, the edge that first samples the
release). Until the first test pair, DOUT holds the last code, and no conversion cut by TEST
raises DVALID.

| after edge 0 | TEST rises | TEST falls |
|---|---|---|
| 2 periods | FIRST is held high from here | FIRST is released, cycle 1's phase 2 starts |
| 2.5 periods | | the last test pair reaches DOUT |
| 3.5 periods | the first test pair reaches DOUT with DVALID, 175-225 ns after TEST rises, and DVALID stays high | DVALID is low from here |
| 6.5 periods | | the first code of a whole conversion, as after a reset release |

## Layout of the repository

| folder | content |
|---|---|
| analog/ | one hand-written SPICE subcircuit a file: bias, op-amp, CMFB, MDAC, comparator, DAC selects, sub-ADC, clock generator (and its gate cells), core, logic interface, top |
| rtl/ | sequencer, corrector, test-mode output, their top midrac_logic, the d_cosim wrapper |
| model/ | the real-number model of the analog part (SystemVerilog, Icarus) |
| tb/ | Icarus benches: the logic's self-check and reset test, and its test mode, both around the model with shared output checks (midrac_tb_checks.svh); I/Q pair release; the model's tone |
| benches/ | plain ngspice decks (common/top_force.spice: the sources and loads around the top cell) |
| midrac/ | Python measurement code (codes, conversions, residues, tester procedure, model fit, SNDR, datasheet tables), each with its pytest in tests/ |
| tests/ | pytest cases; tests/cases/ inputs written for them; tests/faults/ the planted faults (deliberate test bugs) |
| layout/ | core.tcl (the drawn core) and its blocks mdac.tcl, opamp.tcl, cmfb.tcl; png.py (the picture) |
| signoff/ | midrac.toml (benches, cells, project rows), core.toml (the drawn core), the locked limits, pending |
| flow/ | the logic's stock OpenROAD flow (flow.tcl), its SDC and settings |
| docs/records/ | the three recorded attempts on the mismatch margin (review M1), named by its row's out_of_reach |
| docs/ | datasheet (made from datasheet.in.md by midrac.datasheet) and its plots (plots.py), review table, crossings, design failures, CI budget, the core's picture |
| mk/ | make rules for the logic, the drawn core, the flow and the datasheet |

# Midrac datasheet

Midrac is a 6-bit, 4 MS/s fully differential cyclic ADC for the I and Q baseband of a low-power
narrowband receiver. It is built on SKY130 with sky130_fd_pr devices and sky130_fd_sc_hd logic cells.

## Overview

Midrac is a merged-phase 1.5-bit cyclic converter. The external sampling of the input and the
first internal sampling share one phase, so a conversion takes five cycles of a 20 MHz clock.
One op-amp does both the sample-and-hold and the residue gain of two. Each cycle gives a
redundant decision D in {-1, 0, +1} from two comparators at +-Vref/4, so comparator offsets up to
200 mV are corrected. The digital corrector adds the five decisions with weights 16, 8, 4, 2 and 1
into a code from 0 to 62.

The converter has no trim. Every offset and error in this datasheet is untrimmed.

Features:

- 4 MS/s from a 20 MHz clock, one code every five clock periods
- 1.6 V peak-to-peak differential input around 0.8 V
- 1.9 mW typical from 1.8 V
- test mode that gives the first-cycle decisions every clock period, for a production tester
- every analog block drawn and signed off on its extraction

## Pins

The top cell midrac (analog/midrac.spice) takes its pins in the order VINP, VINN, VREFP, VREFN,
IREF, CLK, RST_N, TEST, DOUT5 to DOUT0, DVALID, VDD, VSS.

| pin | type | direction | min | typ | max | description |
|---|---|---|---|---|---|---|
| VDD | supply | | 1.62 V | 1.8 V | 1.98 V | analog and logic supply |
| VSS | ground | | | 0 V | | ground |
| VINP, VINN | analog | in | 0.4 V | 0.8 V | 1.2 V | differential input, common mode 0.8 V |
| VREFP | analog | in | | 1.2 V | | upper reference |
| VREFN | analog | in | | 0.4 V | | lower reference |
| IREF | current | in | | 10 uA | | bias current, sunk into the pin |
| CLK | digital | in | | 20 MHz | | clock, 50 % duty; phase 1 while high |
| RST_N | digital | in | | | | active-low reset |
| TEST | digital | in | | | | test mode select, high for test mode |
| DOUT[5:0] | digital | out | | | | code, offset binary, 31 at mid-scale |
| DVALID | digital | out | | | | high for one clock period with each new code |

The input is sampled onto about 1.1 pF a side (an estimate from C1, C2, the comparator inputs and
the switch junctions). VREFP and VREFN are decoupled on chip by 10.9 pF each.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| reference Vref = VREFP - VREFN | | 0.8 | | V |
| reference common mode | | 0.8 | | V |
| input common mode | | 0.8 | | V |
| IREF | | 10 | | uA |
| clock frequency | | 20 | | MHz |
| DOUT and DVALID load | | 50 | | fF |

The sign-off corners are tt (1.8 V, 27 C), ss_hot (ss devices, 1.62 V, 85 C), ss_cold (ss
devices, 1.62 V, -40 C) and ff_cold (ff devices, 1.98 V, -40 C).

## Normal operation

Hold RST_N low, with CLK running, for at least 1.5 us after the supply and IREF have settled,
then release it while CLK is high, at least 2 ns after its rising edge and at least 5 ns before its
falling edge. If CLK has been stopped, count the 1.5 us from its restart. A shorter hold can give
wrong first codes. After power-up, or after CLK has stood still, the op-amp's output common mode
starts near a rail, and only the clocked CMFB brings it to 0.8 V. Converters that share CLK and
RST_N (the I and Q channels) leave reset on the same edge. In reset DOUT is 0, DVALID is low and
the op-amp is held reset.

The hold of 1.5 us comes from a sweep of the hold from 0.3 to 2 us in two benches, startup_fast
(the supply from 0 V to VDD in 10 ns, every node from 0 V) and startup_clock (the supply settled,
CLK started after standing high), at the four corners with every analog block extracted, at commit
ecbcc16 ([records/reset_hold_sweep.md](records/reset_hold_sweep.md)). The first three codes were
right from a hold of 0.8 us at every corner, and at 1.5 us the output common mode had settled to
within 3.1 mV of its level after a 2 us hold. The rows reset_hold_fast_ramp and
reset_hold_clock_start (Characteristics) hold the first codes at 1.5 us.

Each conversion samples the input while CLK is high in its first cycle. The ideal code is

    code = clamp(round(Vin / 25 mV) + 31, 0, 62)

where Vin = VINP - VINN and 1 LSB = Vref / 32 = 25 mV. The code appears on DOUT with a rising CLK
edge 4 to 5 clock periods after the sample, and DVALID is high for that one clock period. The
next conversion starts at once, so a new code arrives every five clock periods. The first
DVALID after reset comes with the first whole conversion.

## Test mode

In test mode a production tester reads the two first-cycle comparator decisions every clock
period, so it can locate both comparator thresholds from a DC staircase in a few microseconds.

Drive TEST high to enter test mode. TEST is synchronised on the falling CLK edge. While it is
high, every phase 1 samples the input, as in the first cycle of a conversion, and the outputs
change as follows:

| output | in test mode |
|---|---|
| DOUT[5:2] | 0 |
| DOUT[1] | H1, high when Vin is above the upper threshold (+Vref/4, +200 mV) |
| DOUT[0] | L1, high when Vin is above the lower threshold (-Vref/4, -200 mV) |
| DVALID | high every clock period |

Each pair is registered on the rising CLK edge that ends a phase 2, half a clock period after
the end of the phase 1 that sampled it, and holds for one clock period. The first pair is
valid 3.5 clock periods after the falling CLK edge that first samples TEST high (175 to 225 ns
after TEST rises). After TEST falls, the last test pair comes 2.5 clock periods after the falling
edge that first samples TEST low. DVALID then stays low until the code of the first whole
conversion, as after a reset.

The tester procedure in midrac/tester.py takes a rising DC staircase over each threshold's window
(+-Vref/4 +-60 mV, 5 mV steps), reads one pair a step and returns both thresholds. It refuses a
record with a missing step, an undefined level, a falling decision or H1 and L1 exchanged.

## Blocks

Each analog block is one subcircuit in analog/, and its ports are listed below in the order of its
.subckt line. The core, sub-ADC, clock generator and bias are drawn, each as one layout cell. Phase lines and selects swing 0-VDD, and VDD is 1.62-1.98 V on every block.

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
which every sourced current is copied. The generator draws about 66 uA besides IREF (bias_op,
tt, extracted).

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

A CLK buffer, an RC delay line of ~4.4 ns at tt and a cross-coupled NOR pair make the phases, and
a driver with a complement serves each phase line. The gate cells midrac_clkgen_inv, _invlvt,
_nand2 and _nor2 and the line driver midrac_clkgen_drv are drawn inside it. Every output swings
VSS-VDD with 10-90 % edges of 0.3 ns or less into the load given, which is the line's largest
load in the drawn converter over the four corners (the charge a driver delivers between 10 and
90 % of an edge, in a transient of the analog part with every block extracted).

| port | direction | level | function |
|---|---|---|---|
| CLK | in | 20 MHz, 50 %, 0-VDD, through 50 ohm with 1 ns edges | clock pin, phase 1 = CLK high |
| FIRST | in | 0-VDD, changes ~1 ns after CLK falls | high from the CLK fall that starts cycle 5's phase 2 to the one that starts cycle 1's |
| CLKO | out | ~10 fF, 0.3 ns after CLK at tt | buffered clock for the logic |
| P1, P1B | out | 231 fF, 453 fF | phase 1 (C1 bottom-plate TGs, C3 hold switch) |
| P1E, P1EB | out | 38 fF, 4 fF | early phase 1 (top plates to VCMI) |
| P1C, P1CB | out | 153 fF, 6 fF | comparator phase, falls at the strobe |
| P2, P2B | out | 339 fF, 270 fF | phase 2 (flip-around, top plates to X, DAC selects) |
| P3, P3B | out | 186 fF, 190 fF | P1.FIRST_L: input sampling and op-amp reset in cycle 1 |
| P1I, P1IB | out | 44 fF, 72 fF | P1.notFIRST_L: residue sampling in cycles 2-5 |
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
output common mode at (VREFP + VREFN)/2 = 0.8 V. A 0.65 pF capacitor on CMC sets the pole of the
common-mode loop. A 0.2 V output-CM error is inside +-30 mV within 0.2 us (opamp_settle, four
corners).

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
| H, L | out | 0-VDD | decisions, valid 0.9 to 3.8 ns after the strobe (1 mV overdrive, comp_timing, extracted) until the next one |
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
| Q, QB | out | 0-VDD, valid 0.9 to 3.8 ns after the strobe | decision (1: INP - INN > VTH) and its complement |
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

## Characteristics

The figures below come from the sign-off run named at the end of this section. Min and max are
over the four corners or over the 20 mismatch samples, and typ is the tt corner. The run column
names the bench, the corners and the netlist that was simulated:

- "every analog block extracted" is the whole analog part from its layouts: the core, sub-ADC,
  clock generator and bias each extracted by Magic (capacitance only), with the estimated wires
  between the blocks and the logic behind its kit cells.
- "extracted" on a block bench names the drawn blocks that the bench holds, from their layouts.
- "schematic" is a block bench on the block's own schematic (the op-amp, CMFB and MDAC benches).
- "model" is the real-number SystemVerilog model with its parameters fitted at that corner to
  runs of the extracted analog part.

### Conversion

{{table:conversion}}

The mismatch runs use 20 fixed seeds on the extracted analog part, which is stricter than the
schematic that the specification names. The spread of the cycle-1 residue comes almost wholly
from the op-amp's input pair, times the phase-2 noise gain of about 3.7. Its expected value is 4.3
to 4.6 mV, so the figure from 20 fixed seeds can lie on either side of 4 mV with other seeds. The input-referred offset is the sample's offset at mid-scale that
the mismatch bench prints for each sample.

The noise figure is an estimate from an ngspice .noise analysis with the op-amp and the switches
held in phase 2, because ngspice has no periodic noise analysis. It is integrated from 1 Hz to
100 GHz, divided by the residue gain of 2, and added to the kT/C of C1 and C2.

### Analog blocks

{{table:analog}}

### Logic

{{table:logic}}

All figures: {{run}}.

## Curves

![Codes against input](codes.png)

*Codes of 16 DC inputs at each corner over the ideal transfer (convert, extracted core, {{run}}).*

![Residue](residue.png)

*The differential residue during two conversions at tt (residue, extracted core, {{run}}).*

![Loop gain](loop-gain.png)

*The phase-2 loop gain at each corner, and the common-mode loop at tt (stability, extracted core, {{run}}).*

![Model spectrum](spectrum.png)

*The model's output spectrum at the corner with the lowest SNDR, 1024 codes (model, {{run}}).*

## Layout

Every analog block is one layout cell, drawn by a Magic script in layout/ from the kit's device
generators with straight wires, and checked by DRC (the kit's KLayout deck and Magic's rules),
LVS and extraction. The blocks' placement in the top cell and the wires between them are
estimates (analog/midrac_analog.spice).

The README gives each block's size and area.

![Drawn core](core-layout.png)

*The core. The MDAC's 12 unit capacitors stand in a common-centroid array with a ring of 20
dummies, with the switches on both sides. The op-amp is on the right and the CMFB at the top
right. Every phase line and reference couples within 0.12 fF alike to both halves of each
differential net (coupling table of the extraction, midrac/coupling.py).*

![Drawn sub-ADC](subadc-layout.png)

*The sub-ADC. The H comparator is on top, the L comparator below it drawn upside down, and the
DAC select gates between them. Each comparator's 26 threshold capacitors of both halves stand in
a common-centroid array with dummies, and the sample bus runs on inner columns clear of every
line that moves in phase 1.*

![Drawn clock generator](clkgen-layout.png)

*The clock generator. Five stacks of gates, each phase-line driver at the foot of its stack over
its pin, with the RC delay line's resistors and capacitors on the right.*

![Drawn bias](bias-layout.png)

*The bias generator. Interdigitated unit rows with dummies, the divider's ten resistors side by
side, and the decoupling capacitors in units.*

## Known limits

- The spread of the first-cycle residue over the 20 mismatch samples meets the 4 mV that the
  design aims for with little margin, and its expected value over other seeds is 4.3 to 4.6 mV
  (see the conversion table). The worst code error over the mismatch samples is within +-1 LSB.
- The placement of the blocks and the wires between them are estimates until the analog part is
  assembled as one macro.
- The noise figure is an estimate from .noise, not a periodic noise analysis.
- The logic flow times the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
  corners, because the kit has no 1.98 V view.

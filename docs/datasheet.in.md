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
- drawn core of 53,573 um2 (op-amp, CMFB, MDAC capacitors and switches)

## Pins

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

Hold RST_N low until the supply and IREF have settled, then release it while CLK is high, at
least 2 ns after its rising edge and at least 5 ns before its falling edge. Converters that share
CLK and RST_N (the I and Q channels) then leave reset on the same edge. In reset DOUT is 0, DVALID
is low and the op-amp is held reset.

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

## Characteristics

The figures below come from the sign-off run named at the end of this section. Min and max are
over the four corners or over the 20 mismatch samples, and typ is the tt corner. The run column
names the bench, the corners and the netlist that was simulated:

- "extracted core" is the drawn core from its layout (Magic, capacitance only) with the blocks
  outside the core on their schematics.
- "schematic" is a block bench on the block's own schematic.
- "model" is the real-number SystemVerilog model with its parameters fitted at that corner to
  runs of the extracted core.

### Conversion

{{table:conversion}}

The mismatch runs use 20 fixed seeds on the extracted core, which is stricter than the schematic
that the specification names. The input-referred offset is the sample's offset at mid-scale that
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

![Drawn core](core-layout.png)

*The drawn core, 334.6 um by 160.1 um (53,573 um2). The MDAC's 12 unit capacitors stand in a
common-centroid array with a ring of 20 dummies, with the switches on both sides. The op-amp is
on the right and the CMFB at the top right.*

## Known limits

- The spread of the first-cycle residue over the 20 mismatch samples is above the 4 mV that the
  design aims for (see the conversion table). The worst code error over the mismatch samples is
  still within +-1 LSB. The spread comes from the input pair's threshold mismatch, multiplied by
  the phase-2 noise gain.
- The drawn core shows a residue offset of about +1 mV at mid-scale that the schematic does not
  have. It is inside the residue budget.
- The noise figure is an estimate from .noise, not a periodic noise analysis.
- The logic flow times the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
  corners, because the kit has no 1.98 V view.

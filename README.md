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

RESULTS_PLACEHOLDER

## Set-up and use

On a fresh machine of this project's kind (ngspice 45 with d_cosim and Icarus Verilog, Magic, the
sky130A kit under $PDK_ROOT, and the sign-off command `signoff`), two commands do all the set-up:

    make convert   # builds the logic and the drawn core, then converts 16 DC inputs with the
                   # whole converter on transistors (the core extracted) at the typical corner,
                   # printing each input, code and error, max_err_lsb and power_mw
    make test      # pytest of the measurement code (midrac/), then `signoff run` on each
                   # configuration in signoff/

CI (`.ci/run`) installs what these use, prints signoff/pending and runs `make test`.

The project needs the sign-off command **`signoff`** (`signoff help`): it runs every bench of
signoff/midrac.toml at every corner, holds each figure to the specification's locked rows
(signoff/midrac.limits.toml, a copy of the lock) and to the project's own rows, checks the drawn
core (signoff/core.toml: DRC with the kit's KLayout deck and Magic's rules, LVS, extraction and
the core's own residue row), and its last line is the verdict. Only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed
is on signoff/pending, which is the state of this project while parts are still to be built.

## Layout of the repository

| folder | content |
|---|---|
| analog/ | one hand-written SPICE subcircuit a file: bias, op-amp, CMFB, MDAC, comparator, DAC selects, sub-ADC, clock generator (and its gate cells), core, logic interface, top |
| rtl/ | sequencer, corrector, their top midrac_logic (TEST on its port list), the d_cosim wrapper |
| tb/ | Icarus benches of the logic: self-check and reset test, I/Q pair release |
| benches/ | plain ngspice decks (common/top_force.spice: the sources and loads around the top cell) |
| midrac/ | Python measurement code (codes, conversions, residues, tester procedure), each with its pytest in tests/ |
| tests/ | pytest cases; tests/cases/ inputs written for them; tests/faults/ the planted faults (deliberate test bugs) |
| layout/ | core.tcl (the drawn core) and its blocks mdac.tcl, opamp.tcl, cmfb.tcl; png.py (the picture) |
| signoff/ | midrac.toml (benches, cells, project rows), core.toml (the drawn core), the locked limits, pending |
| docs/ | review table, crossings, design failures, CI budget, the core's picture |
| mk/ | make rules for the logic and the drawn core |

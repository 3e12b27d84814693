* Switched-capacitor CMFB
.subckt midrac_cmfb OUTP OUTN CMC VCMB VREFP VREFN P1 P1B P2 P2B VDD VSS

* MIM bottom plates (met3, substrate parasitic) go on the driven side, top plates on CMC

*---- sense capacitors: 64 fF each (5.5 x 5.5 um); the DM load they add is 64 fF per side,
* against ~1.5 pF
XCSP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCSN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

*---- CMC to VSS: 18 x 18 um (0.65 pF) lowers the CM sense gain from ~0.9 to ~0.16 (phase 2)
* and the CM loop crossover with it to 7-18 MHz, below the op-amp's VBN1 pole, which its sinks'
* 4x gate area brought down to ~50 MHz (CM margin >= 64 deg, opamp_ac, four corners; 36 deg at
* ff_cold with the 64 fF before); it moves no charge in the steady state, so the CM level is
* unchanged, and it dilutes the switches' injection on CMC
XCPC CMC VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18

*---- refresh capacitors: 33 fF each (3.9 x 3.9 um), half the sense capacitors --------------
XCRP TRP BRP sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCRN TRN BRN sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

*---- phase 1: refresh capacitors across outputs and CMC ------------------------------------
* Connect in phase 1, where the hold loop (feedback ~0.9) absorbs the refresh kick (<= 30 fC) within
* a few ns, long before the strobe; the phase 2 settling then sees no kick.
* TGs Wn 1 / Wp 2.4 (ron_sweep): minimum TGs reached 85 kohm at ss_cold, a 5.9 ns refresh tau
* against the 2.2 ns budget. Their channel charge on CMC is common mode and the same every cycle.
XS1A BRP P1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1B BRP P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS1C TRP P1 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1D TRP P1B CMC VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS1E BRN P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1F BRN P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS1G TRN P1 CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1H TRN P1B CMC VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

*---- phase 2: refresh to VREFP - VCMB and VREFN - VCMB -------------------------------------
XS2A BRP P2 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2B BRP P2B VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS2C TRP P2 VCMB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2D TRP P2B VCMB VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS2E BRN P2 VREFN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2F BRN P2B VREFN VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XS2G TRN P2 VCMB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2H TRN P2B VCMB VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.35 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

*---- wire loads (no layout yet) -----------------------------------------------------------
* (CMC is a port: its wire load is in midrac_core)
Cw_trp TRP VSS 2f ; wire load estimate
Cw_trn TRN VSS 2f ; wire load estimate
Cw_brp BRP VSS 2f ; wire load estimate
Cw_brn BRN VSS 2f ; wire load estimate
.ends midrac_cmfb

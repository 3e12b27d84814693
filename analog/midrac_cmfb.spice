* midrac_cmfb: switched-capacitor common-mode feedback of the Midrac op-amp.
* CSP, CSN sense the outputs onto the control node CMC. CRP, CRN are refreshed in phase 2 to
* VREFP - VCMB and VREFN - VCMB and put across OUTP-CMC and OUTN-CMC in phase 1. In the
* periodic steady state no charge moves, which gives
*     V(CMC) = V(VCMB) + (V(OUTP) + V(OUTN))/2 - (V(VREFP) + V(VREFN))/2,
* so the op-amp loop (CMC -> midrac_opamp MNC) holds the output CM at (VREFP + VREFN)/2 = 0.8 V,
* with VCMB the level at which the op-amp's MNC carries its nominal current.
* Refresh phase: phase 2 refreshes, phase 1 connects. Phase 2 is the amplification phase with
* the tightest settling (feedback factor ~0.4, residue read at its end): it sees only the sense
* capacitors and no charge kick. In phase 1 the op-amp holds the residue in the C3 loop
* (feedback factor ~0.9), which absorbs the refresh kick (<= 30 fC) within a few ns, long before
* the comparator strobe and the sampling edge. Phase 3 (reset) is part of phase 1.
* Convergence: each phase 1 shares CR with CS and CPC, taking ~1/3 of the stored error per cycle;
* a 0.2 V output-CM error is inside +-30 mV after 4-5 cycles (0.25 us).
*
* Ports (in order):
*   OUTP, OUTN  in   op-amp outputs (0.4-1.2 V each)
*   CMC         out  control node to midrac_opamp CMC (~VCMB)
*   VCMB        in   control bias level from midrac_bias (~0.8 V)
*   VREFP       in   1.2 V reference
*   VREFN       in   0.4 V reference
*   P1, P1B     in   phase 1 and its complement (0/VDD)
*   P2, P2B     in   phase 2 and its complement
*   VDD, VSS    supply, ground (switch bodies)
* Capacitors cap_mim_m3_1 with the bottom plate (met3, substrate parasitic) on the driven side
* (outputs, references), the top plate on CMC. Switches: lvt transmission gates, Wn 1 / Wp 2.4 um
* (benches/ron_sweep.sp): minimum-size TGs (0.42 / 0.42) reached 85 kohm near mid-rail at ss_cold,
* a 5.9 ns refresh time constant against the 2.2 ns sampling budget (review R1); at this size a
* refresh through two switches in series stays inside it. Their channel charge on CMC (a few fC,
* the halves partly cancelling, diluted by ~230 fF) is common mode and the same every cycle.
.subckt midrac_cmfb OUTP OUTN CMC VCMB VREFP VREFN P1 P1B P2 P2B VDD VSS

*---- sense capacitors: 64 fF each (5.5 x 5.5 um); the DM load they add is 64 fF per side,
* against ~1.5 pF
XCSP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCSN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

*---- CMC to VSS: 64 fF lowers the CM sense gain from ~0.9 to ~0.63 (phase 2) and the CM loop
* crossover with it (phase-1 CM margin 56 -> 64 deg at ff_cold); it moves no charge in the
* steady state, so the CM level is unchanged, and it dilutes the switches' injection on CMC
XCPC CMC VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

*---- refresh capacitors: 33 fF each (3.9 x 3.9 um), half the sense capacitors --------------
XCRP TRP BRP sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9
XCRN TRN BRN sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

*---- phase 1: refresh capacitors across outputs and CMC (TGs Wn 1 / Wp 2.4: R1, see above) ----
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

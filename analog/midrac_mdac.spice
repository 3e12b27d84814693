* 1.5-bit MDAC
.subckt midrac_mdac VINP VINN OUTP OUTN XP XN BP BN VREFP VREFN VCMI
+ P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS

*---------------------------------------------------------------------------------------------------
* Capacitor array, P side (C1a, C1b 1 unit; C2, C3 2 units; 200 fF each)
*---------------------------------------------------------------------------------------------------
* One instance a unit, so that mismatch varies per unit. Top plates (first terminal) on TP and YP,
* which must not see the met3-to-substrate parasitic; bottom plates on the driven nodes.
XC1AP  TPP B1AP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C1a: unit, DAC half switched by L; 9.85 um: 200 fF
XC1BP  TPP B1BP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C1b: unit, DAC half switched by H
XC2AP  TPP BP   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C2, unit 1 of 2 (C2 = C1: gain of 2)
XC2BP  TPP BP   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C2, unit 2 of 2
XC3AP  YPP OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C3 (hold/feedback), unit 1 of 2
XC3BP  YPP OUTP sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C3, unit 2 of 2
* Capacitor array, N side
XC1AN  TPN B1AN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C1a
XC1BN  TPN B1BN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C1b
XC2AN  TPN BN   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C2, unit 1 of 2
XC2BN  TPN BN   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C2, unit 2 of 2
XC3AN  YPN OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C3, unit 1 of 2
XC3BN  YPN OUTN sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 ; C3, unit 2 of 2

*---------------------------------------------------------------------------------------------------
* Bus switches (lvt TGs; signal 0.4-1.2 V), P side
*---------------------------------------------------------------------------------------------------
* Sizes from benches/ron_sweep.sp at ss_cold and ss_hot, 1.62 V. An lvt TG with Wp = 2.4 Wn has up to
* ~11 kohm*um of Wn near mid-rail at ss_cold (~5.5 at ss_hot). Worst time constant against its budget:
* 0.84 at ss_cold (sampling path of cycles 2-5, 1.86 ns of 2.23), 0.73 at ss_hot (YP->VCMI).
* S3: samples VIN onto C1+C2+comparators (~1.1 pF). The whole path (50 ohm source, S3, C1's bottom TG,
* C1, TP->VCMI) must settle a 1.6 V differential step to 0.1 mV in 21.6 ns: tau <= 2.2 ns
* (benches/ron_sweep.sp). Wn 12 / Wp 29 -> <= 0.9 kohm at ss_cold, path tau ~1.7 ns (Wn 6 gave 3.0 ns)
XS3NP  VINP P3  BP   VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; S3 n
XS3PP  VINP P3B BP   VDD sky130_fd_pr__pfet_01v8_lvt w=29 l=0.35 ad=8.41 as=8.41 pd=58.58 ps=58.58 ; S3 p
* S1i: OUT onto C1+C2 in phase 1 (op-amp load through ~1 kohm): Wn 10 / Wp 24 -> <= 1.1 kohm at ss_cold,
* sampling path (S1i, C1's bottom TG, C1, TP->VCMI) tau ~1.9 ns against 2.2 ns
XS1INP OUTP P1I  BP  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; S1i n
XS1IPP OUTP P1IB BP  VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; S1i p
* S2f: flip-around, in the phase-2 loop: pole R*(C_BP + C2 series C1+C_X ~ 250 fF) >= 425 MHz
* (5 x 85 MHz crossover) needs <= 1.5 kohm: Wn 10 / Wp 24 -> <= 1.1 kohm at ss_cold.
* Its gates are P2/P2B delayed locally (P2D/P2DB, below): S2f must open after TP->X, or its
* signal-dependent channel charge reaches X through C2 and is held on X into phase 1.
XS2NP  OUTP P2D  BP   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; S2f n
XS2PP  OUTP P2DB BP   VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; S2f p
* Bottom-plate switches of C1a/C1b on P1 (in series with S3 or S1i, 200 fF each): Wn 8 / Wp 19 ->
* <= 1.4 kohm at ss_cold, 0.3 ns of the sampling path's 2.2 ns (Wn 5 took 0.46 ns)
XS1ANP BP P1  B1AP   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; C1a bottom n
XS1APP BP P1B B1AP   VDD sky130_fd_pr__pfet_01v8_lvt w=19 l=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; C1a bottom p
XS1BNP BP P1  B1BP   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; C1b bottom n
XS1BPP BP P1B B1BP   VDD sky130_fd_pr__pfet_01v8_lvt w=19 l=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; C1b bottom p
* Bus switches, N side (mirror)
XS3NN  VINN P3  BN   VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; S3 n
XS3PN  VINN P3B BN   VDD sky130_fd_pr__pfet_01v8_lvt w=29 l=0.35 ad=8.41 as=8.41 pd=58.58 ps=58.58 ; S3 p
XS1INN OUTN P1I  BN  VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; S1i n
XS1IPN OUTN P1IB BN  VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; S1i p
XS2NN  OUTN P2D  BN   VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; S2f n
XS2PN  OUTN P2DB BN   VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; S2f p
XS1ANN BN P1  B1AN   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; C1a bottom n
XS1APN BN P1B B1AN   VDD sky130_fd_pr__pfet_01v8_lvt w=19 l=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; C1a bottom p
XS1BNN BN P1  B1BN   VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; C1b bottom n
XS1BPN BN P1B B1BN   VDD sky130_fd_pr__pfet_01v8_lvt w=19 l=0.35 ad=5.51 as=5.51 pd=38.58 ps=38.58 ; C1b bottom p

*---------------------------------------------------------------------------------------------------
* Summing-node switches (lvt NMOS at ~0.4 V, Vgs ~1.2 V: ~1.3 kohm*um at ss_cold, ~2.1 at ss_hot), P side
*---------------------------------------------------------------------------------------------------
* TP->VCMI on P1E: samples the top plates (800 fF), in the sampling path: W 3 -> <= 0.7 kohm at ss_hot,
* tau 0.57 ns (W 2 took 0.85 ns); its channel charge (~2 fC, common mode, signal independent) stays a
* few mV of output CM
XTCNP  TPP P1E VCMI  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TP->VCMI
* TP->X on P2: in the phase-2 loop with C_X ~100 fF: W 3 -> <= 0.7 kohm (ss_hot), pole > 2 GHz
XTXNP  TPP P2  XP    VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TP->X
* YP->X on P1E: in the phase-1 hold loop with C_X: W 2 -> <= 1.05 kohm (ss_hot), pole ~1.5 GHz (>= 5 x 170 MHz).
* It opens with the top plates (P1E), before S1i and the C1 bottom TGs (P1): on P1, their turn-off kick
* (~15 mV at OUT) was still in the hold loop when X was let go, and X carried ~2 fC of it into phase 2,
* ~5 mV of residue error (benches/residue.sp, tt); on P1E, X's charge is fixed before the kick.
XYXNP  YPP P1E XP    VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; YP->X
* YP->VCMI on P2: C3 (400 fF) samples OUT, a load of the phase-2 loop: W 3 -> <= 0.7 kohm at ss_hot,
* tau 0.28 ns, pole >= 5 x 85 MHz (W 2: 1.05 kohm, 0.42 ns, at ss_hot)
XYCNP  YPP P2  VCMI  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; YP->VCMI
* X->VCMI on P3: op-amp input reset in cycle 1 (R6): W 1 -> <= 2.3 kohm (ss_hot) into ~100 fF, tau 0.23 ns;
* C3 is cleared through it and YP->X in series: tau 1.4 ns against 2.2 ns
XXCNP  XP  P3  VCMI  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; X reset
* N side
XTCNN  TPN P1E VCMI  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TP->VCMI
XTXNN  TPN P2  XN    VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; TP->X
XYXNN  YPN P1E XN    VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; YP->X
XYCNN  YPN P2  VCMI  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; YP->VCMI
XXCNN  XN  P3  VCMI  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; X reset

*---------------------------------------------------------------------------------------------------
* Reference switches (phase 2). VREFP (1.2 V): PMOS alone (Vsg 1.2 V; an NMOS would have Vgs 0.4 V).
* pfet_01v8_lvt W 8 L 0.35: ~1.1 kohm at 1.2 V, ss_cold; with C1a (200 fF) a pole at ~700 MHz,
* > 5 x the 85 MHz crossover, and a 0.25 ns time constant: settled far below 0.2 mV in 22 ns.
* VREFN (0.4 V): NMOS alone, nfet_01v8 W 3: ~0.6 kohm at 0.4 V, ss_cold (standard Vt: low leakage).
*---------------------------------------------------------------------------------------------------
XRAPP  B1AP SLB  VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; C1a P -> VREFP on SL
XRANP  B1AP SNL  VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; C1a P -> VREFN on SNL
XRBPP  B1BP SHB  VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; C1b P -> VREFP on SH
XRBNP  B1BP SNH  VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; C1b P -> VREFN on SNH
XRANN  B1AN SL   VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; C1a N -> VREFN on SL
XRAPN  B1AN SNLB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; C1a N -> VREFP on SNL
XRBNN  B1BN SH   VREFN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; C1b N -> VREFN on SH
XRBPN  B1BN SNHB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; C1b N -> VREFP on SNH

*---------------------------------------------------------------------------------------------------
* Local delay of the flip-around gates: P2D = P2 and P2DB = P2B, each ~0.2 ns (ff_cold) to ~0.5 ns
* (ss_cold) late, so that at the end of phase 2 TP->X has opened (X isolated with the residue's
* charge) before S2f moves BP. Two matched chains; each first stage L = 0.5 um for the delay,
* each last stage sized to its load for <= 0.3 ns edges at ss_cold.
*---------------------------------------------------------------------------------------------------
* P2 -> P2DN -> P2D (S2f nfets: 2 x W 10 lvt, ~40 fF)
XDA1N P2DN P2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow first stage
XDA1P P2DN P2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slow first stage
XDA2N P2D  P2DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives ~40 fF
XDA2P P2D  P2DN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives ~40 fF
* P2B -> P2DBN -> P2DB (S2f pfets: 2 x W 24 L 0.35 lvt, ~170 fF): the same chain scaled by 4
XDB1N P2DBN P2B   VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; slow first stage x4
XDB1P P2DBN P2B   VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 ; slow first stage x4
XDB2N P2DB  P2DBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives ~170 fF
XDB2P P2DB  P2DBN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; drives ~170 fF

*---------------------------------------------------------------------------------------------------
* Wiring and bottom-plate parasitics until the core is drawn (met3 bottom plate to substrate ~4 fF a unit)
*---------------------------------------------------------------------------------------------------
CWTP  TPP  VSS 8f  ; wire load estimate: top-plate route over the array to the X and VCMI switches
CWTN  TPN  VSS 8f  ; wire load estimate
CWYP  YPP  VSS 4f  ; wire load estimate
CWYN  YPN  VSS 4f  ; wire load estimate
CWAP  B1AP VSS 6f  ; wire load estimate: C1a bottom plate + route to its three switches
CWAN  B1AN VSS 6f  ; wire load estimate
CWBBP B1BP VSS 6f  ; wire load estimate: C1b bottom plate + route
CWBBN B1BN VSS 6f  ; wire load estimate
* (BP, BN, XP, XN, OUTP, OUTN are ports: their wire loads are in the levels that hold them,
* midrac_core for X and OUT, midrac for the sample bus)
.ends midrac_mdac

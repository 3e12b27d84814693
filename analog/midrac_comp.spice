* Sub-ADC dynamic comparator
.subckt midrac_comp INP INN VRA VRB VLO IB P1 P1B P1C P1CB P2 P2B Q QB VDD VSS

*---------------------------------------------------------------------------------------------------
* Threshold network: VTH = (VRA - VRB)(2 CR/CI - 1) = +Vref/4 with CR/CI = 5/8, a ratio of identical
* units. Phase 2 resets the tops to VLO, CI's bottoms P to VRB and N to VRA (bottom CM = Vref CM, so the
* tops keep their CM in phase 1). Phase 1 puts CI on the inputs and swaps CR's bottoms.
* Unit 12 fF = cap_mim_m3_1 2.3 um square ((2.3+0.15)^2 x 2 fF/um^2); 8 + 5 units a
* side: CI = 96 fF (<= 120 fF input), CR = 60 fF; one instance per unit for per-unit mismatch
* (sigma ~0.2 % a unit: ~1 mV of threshold). Tops (first terminal) on GP/GN.
*---------------------------------------------------------------------------------------------------
XCIP1 GP CIP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI P, unit 1 of 8
XCIP2 GP CIP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI P, unit 2
XCIP3 GP CIP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI P, unit 3
XCIP4 GP CIP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI P, unit 4
XCIP5 GP CIP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI P, unit 5
XCIP6 GP CIP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI P, unit 6
XCIP7 GP CIP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI P, unit 7
XCIP8 GP CIP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI P, unit 8
XCRP1 GP CRP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR P, unit 1 of 5
XCRP2 GP CRP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR P, unit 2
XCRP3 GP CRP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR P, unit 3
XCRP4 GP CRP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR P, unit 4
XCRP5 GP CRP sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR P, unit 5
XCIN1 GN CIN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI N, unit 1 of 8
XCIN2 GN CIN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI N, unit 2
XCIN3 GN CIN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI N, unit 3
XCIN4 GN CIN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI N, unit 4
XCIN5 GN CIN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI N, unit 5
XCIN6 GN CIN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI N, unit 6
XCIN7 GN CIN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI N, unit 7
XCIN8 GN CIN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CI N, unit 8
XCRN1 GN CRN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR N, unit 1 of 5
XCRN2 GN CRN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR N, unit 2
XCRN3 GN CRN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR N, unit 3
XCRN4 GN CRN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR N, unit 4
XCRN5 GN CRN sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 ; CR N, unit 5

* Input switches (sampling, 0.4-1.2 V): lvt TG Wn 5 / Wp 12 -> <= 2.3 kohm at ss_cold (<= 3 kohm)
XSIPN INP P1  CIP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; input TG n
XSIPP INP P1B CIP VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input TG p
XSINN INN P1  CIN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; input TG n
XSINP INN P1B CIN VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input TG p
* CI bottoms to the references in phase 2 (P to VRB, N to VRA). The references sit at 0.4 or 1.2 V, where
* one half of a plain TG conducts: nfet W 0.42 (~4 kohm at 0.4 V), pfet W 2 (<= 7.9 kohm at 1.2 V, ss_cold);
* tau <= 0.8 ns on 96 fF
XRCPN CIP P2  VRB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CI P reset n
XRCPP CIP P2B VRB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CI P reset p
XRCNN CIN P2  VRA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CI N reset n
XRCNP CIN P2B VRA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CI N reset p
* Off copies of the CI resets on the other reference (gates at the rails), drawn beside the resets:
* each reference then faces both CI bottoms alike, as it faces both CR bottoms
XBCPN CIP VSS VRA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CI P balance n, off
XBCPP CIP VDD VRA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CI P balance p, off
XBCNN CIN VSS VRB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CI N balance n, off
XBCNP CIN VDD VRB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CI N balance p, off
* CR bottoms: P side VRA in phase 2, VRB in phase 1; N side the reverse. Same TG (60 fF: tau <= 0.5 ns)
XRRP2N CRP P2  VRA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CR P phase 2 n
XRRP2P CRP P2B VRA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CR P phase 2 p
XRRP1N CRP P1  VRB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CR P phase 1 n
XRRP1P CRP P1B VRB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CR P phase 1 p
XRRN2N CRN P2  VRB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CR N phase 2 n
XRRN2P CRN P2B VRB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CR N phase 2 p
XRRN1N CRN P1  VRA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; CR N phase 1 n
XRRN1P CRN P1B VRA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; CR N phase 1 p
* Top plates to VLO (0.4 V) in phase 2: nfet W 0.42 (Vgs 1.2 V, <= 7.3 kohm at ss_hot into ~180 fF: tau
* 1.3 ns against 2.2 ns); minimum size keeps its channel charge (~0.2 fC, common mode) below 1 mV on the tops
XRGP GP P2 VLO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; top P reset
XRGN GN P2 VLO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; top N reset

*---------------------------------------------------------------------------------------------------
* Bias: IB diode, mirror to a PMOS diode, 20 uA tail. Long devices for matching and output resistance.
* The comparator draws 40 uA static and ~2 uA dynamic at 20 MHz.
*---------------------------------------------------------------------------------------------------
XMB0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; IB diode, 10 uA
XMB1 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror 1:1, 10 uA
XMB2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; PMOS diode, 10 uA
XMB3 TL PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail 1:2, 20 uA

*---------------------------------------------------------------------------------------------------
* Preamplifier: PMOS lvt pair at input CM ~0.4 V (source ~1.0-1.1 V, tail Vsd >= 0.4 V at 1.62 V).
* W 12 L 0.5: towards weak inversion (gm ~0.25 mS) and 6 um^2 a device for ~2.5 mV offset (sigma, pair).
* Loads: lvt NMOS diode W 1 L 1 with a cross-coupled lvt pair of half its size: gain ~3.5 (1.6 with the
* diode alone), loop gain of the cross pair 0.5 (no hysteresis), -3 dB at ~200 MHz; output CM
* 0.65-0.8 V, which leaves Vsg >= 0.8 V for the StrongARM's lvt PMOS inputs.
*---------------------------------------------------------------------------------------------------
XMP1 AP GP TL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input P
XMP2 AN GN TL VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; input N
XML1 AP AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load
XML2 AN AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load
XMX1 AP AN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cross-coupled, 1/2 of the diode
XMX2 AN AP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; cross-coupled, 1/2 of the diode

*---------------------------------------------------------------------------------------------------
* StrongARM latch, PMOS input. Tail: P1B (on through phase 1) in series with P1C (on after the strobe).
* Reset: outputs OP/ON to VSS while P1C is high or P1 is low; D1/D2 to VSS while P1C is high.
* OP rises when AP < AN, i.e. VINP - VINN > VTH.
*---------------------------------------------------------------------------------------------------
XMT1 T0 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; tail, phase-1 enable
XMT2 T  P1C T0  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; tail, strobe
XMI1 D1 AP T VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair: lvt for Vsg ~1 V at 0.5 V inputs
XMI2 D2 AN T VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input pair
XMC1 OP ON D1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled PMOS
XMC2 ON OP D2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled PMOS
XMN1 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled NMOS, W 2 against ~11 fF of wiring on OP
XMN2 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled NMOS, as XMN1
XMR1 OP P1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset on P1C
XMR2 ON P1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset on P1C
XMR3 D1 P1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset on P1C
XMR4 D2 P1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset on P1C
XMR5 OP P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset in phase 2
XMR6 ON P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; reset in phase 2

*---------------------------------------------------------------------------------------------------
* The StrongARM outputs each drive one identical inverter (equal, state-independent loads on OP and ON),
* OPB = not OP, ONB = not ON, low-active set and reset of a NAND SR latch:
* QI = NAND(OPB, QBI), QBI = NAND(ONB, QI). QI's hold pull-up (gate QBI) is enabled only in the decision
* window (P1 high and P1C low, as the StrongARM's tail); outside it the set state (QI high) is held by
* the charge on QI (~40 fF with its wiring and the MOS capacitor) against a 0.14 uA bleed mirrored
* from IB: ~4 mV/ns,
* < 0.2 V over the ~45 ns to the next strobe. So every DC state outside the decision window has the
* single solution Q = 0 (reset state, also at power-up), while a decision is held from the strobe to
* the next strobe. QBI high is static.
*---------------------------------------------------------------------------------------------------
XIP1 OPB OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; OP buffer
XIP2 OPB OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; OP buffer
XIN1 ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ON buffer (= OP buffer)
XIN2 ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ON buffer
* QI = NAND(OPB, QBI), hold pull-up gated
XSA1 QI  OPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; set pull-up
XSA2 SA2 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold enable (phase 1)
XSA3 SA3 P1C SA2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold enable (after strobe)
XSA4 QI  QBI SA3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold pull-up
XSA5 QI  OPB SA5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (series)
XSA6 SA5 QBI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (series)
XSAC VSS QI  VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; MOS capacitor on QI, ~12 fF beside its ~15 fF of wiring
XSL1 QI  IB  SL1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bleed, 2 in series: IB x (0.42/30)/(2/2) = 0.14 uA
XSL2 SL1 IB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; bleed (L 15 each: inside the model's L range)
* QBI = NAND(ONB, QI), static
XSB1 QBI ONB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset pull-up
XSB2 QBI QI  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; hold pull-up
XSB3 QBI ONB SB3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (series)
XSB4 SB3 QI  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (series)
* Output buffers: drive the select gates, the logic boundary and ~17 fF of wiring (~35 fF)
XOQ1 Q  QBI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; Q = not QBI, 2x for ~35 fF
XOQ2 Q  QBI VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Q = not QBI, 2x for ~35 fF
XOB1 QB QI  VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; QB = not QI, as Q's
XOB2 QB QI  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; QB = not QI, as Q's

*---------------------------------------------------------------------------------------------------
* Wire loads
*---------------------------------------------------------------------------------------------------
CWGP GP  VSS 3f ; wire load estimate: top plates to the preamp gate
CWGN GN  VSS 3f ; wire load estimate
CWCIP CIP VSS 4f ; wire load estimate: CI bottom plates (8 units) + route
CWCIN CIN VSS 4f ; wire load estimate
CWAP AP  VSS 2f ; wire load estimate
CWAN AN  VSS 2f ; wire load estimate
CWOP OP  VSS 11f ; wire load estimate: as extracted
CWON ON  VSS 11f ; wire load estimate: as extracted
CWQI QI  VSS 15f ; wire load estimate: as extracted
CWQB QBI VSS 10f ; wire load estimate: as extracted
.ends midrac_comp

* midrac_core: the drawn core of Midrac: op-amp, its switched-capacitor CMFB and the MDAC
*
* One op-amp does the sample-and-hold and the residue gain of two (merged phases): in P3 (cycle 1)
* the MDAC samples VIN onto C1, C2 and the comparators while the op-amp is reset (RST = P3:
* outputs and first-stage outputs shorted, X held at VCMI, C3 cleared); in phase 2 C2 flips
* around the op-amp and C1 takes D*Vref, OUT = 2 Vin - D Vref, and C3 samples OUT against VCMI;
* in P1I (cycles 2-5) C3 closes X..OUT and holds the residue while C1, C2 and the comparators
* sample it. The CMFB refreshes in phase 2 and connects in phase 1 (midrac_cmfb).
* Feedback sense: OUTP - OUTN = -A0 (XP - XN), and C2P feeds OUTP back to XP.
*
* Ports (in order)
*   VINP VINN    in   converter input through S3 (CM 0.8 V, 0.4-1.2 V per side)
*   OUTP OUTN    i/o  the network's output nets (C3 bottoms, S1i/S2f, CMFB sense), the residue
*   OAP OAN      out  op-amp output pins (CM 0.8 V, 0.4-1.2 V per side); the level above joins
*                     them to OUTP/OUTN, and the stability bench puts its loop probe between them
*   BP BN        i/o  sample bus (C2 bottoms), to the sub-ADC's comparator inputs
*   VREFP VREFN  in   references 1.2 V / 0.4 V (decoupled at the top)
*   VCMI         in   op-amp input common mode ~0.40 V (midrac_bias, decoupled)
*   VBP VBPC VBNC VCMB  in  biases from midrac_bias (op-amp sources and cascodes, CMFB level)
*   P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB  in  phases from midrac_clkgen, 0/VDD
*   SH SHB SNH SNHB SL SLB SNL SNLB          in  phase-2 DAC selects from midrac_subadc
*   VDD VSS      supply 1.62-1.98 V, ground
*
.subckt midrac_core VINP VINN OUTP OUTN OAP OAN BP BN VREFP VREFN VCMI VBP VBPC VBNC VCMB
+ P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS
XMDAC VINP VINN OUTP OUTN XP XN BP BN VREFP VREFN VCMI P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB
+ SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS midrac_mdac
XOA XP XN OAP OAN CMC P3 P3B VBP VBPC VBNC VDD VSS midrac_opamp
XCM OUTP OUTN CMC VCMB VREFP VREFN P1 P1B P2 P2B VDD VSS midrac_cmfb
* Wire loads of the nets held at this level, for the schematic: the drawn core's extraction
* replaces them, and make's LVS copy leaves them out
CW_CMC CMC VSS 7f ; wire load estimate: CMFB control node, its capacitors' tops and the route to the op-amp's MNC, ~40 um
CW_XP XP VSS 5f ; wire load estimate: X from the MDAC's switches to the op-amp input pair
CW_XN XN VSS 5f ; wire load estimate
CW_OAP OAP VSS 20f ; wire load estimate: op-amp output stage and its pins
CW_OAN OAN VSS 20f ; wire load estimate
CW_OUTP OUTP VSS 18f ; wire load estimate: C3 bottom plates' route (8 fF), route to S1i/S2f and the CMFB (~100 um, 10 fF)
CW_OUTN OUTN VSS 18f ; wire load estimate
.ends midrac_core

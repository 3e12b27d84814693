* Midrac drawn core
.subckt midrac_core VINP VINN OUTP OUTN OAP OAN BP BN VREFP VREFN VCMI VBP VBPC VBNC VCMB
+ P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS
XMDAC VINP VINN OUTP OUTN XP XN BP BN VREFP VREFN VCMI P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB
+ SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS midrac_mdac
* Reset the op-amp in P3. Note the sense: OUTP - OUTN = -A0 (XP - XN), and C2P feeds OUTP back to XP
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

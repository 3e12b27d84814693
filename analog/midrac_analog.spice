* Midrac analog part
.subckt midrac_analog VINP VINN VREFP VREFN IREF CLK FIRST CLKO H L OUTP OUTN OAP OAN VDD VSS
XBIAS IREF VBP VBPC VBNC VCMB VCMI IBH IBL VDD VSS midrac_bias
XCORE VINP VINN OUTP OUTN OAP OAN BP BN VREFP VREFN VCMI VBP VBPC VBNC VCMB
+ P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS midrac_core
XSUB BP BN VREFP VREFN IBH IBL P1 P1B P1C P1CB P2 P2B H L SH SHB SNH SNHB SL SLB SNL SNLB
+ VDD VSS midrac_subadc
XCLK CLK FIRST CLKO P1 P1B P1E P1EB P1C P1CB P2 P2B P3 P3B P1I P1IB VDD VSS midrac_clkgen

* Reference decoupling: phase 2 draws ~0.3 pC from each reference into C1's halves; 10.9 pF on
* each (6 x 30 um x 30 um MIM) holds the first step to ~30 mV, recovered through the 50 ohm
* source (tau ~0.5 ns) within the first ~10 ns of a 23 ns phase.
XDCP VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 ; VREFP decoupling, 10.9 pF
XDCN VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 ; VREFN decoupling, 10.9 pF

* Wire loads of the routes between the drawn blocks (each block's own wiring is in its extraction).
* Placement assumed: the sub-ADC above the core's left end with its select pins over the core's,
* the clock generator above the core's right end, the bias below it; ~0.1 fF/um of route.
CW_P1   P1   VSS 10f ; wire load estimate: clock generator to the core's phase tracks and the sub-ADC's pins, ~100 um
CW_P1B  P1B  VSS 10f ; wire load estimate: as P1
CW_P2   P2   VSS 10f ; wire load estimate: as P1
CW_P2B  P2B  VSS 10f ; wire load estimate: as P1
CW_P1E  P1E  VSS 3f  ; wire load estimate: clock generator to the core's edge, ~30 um
CW_P1EB P1EB VSS 3f  ; wire load estimate
CW_P1C  P1C  VSS 5f  ; wire load estimate: clock generator to the sub-ADC's edge, ~50 um
CW_P1CB P1CB VSS 5f  ; wire load estimate
CW_P3   P3   VSS 3f  ; wire load estimate: clock generator to the core's edge
CW_P3B  P3B  VSS 3f  ; wire load estimate
CW_P1I  P1I  VSS 3f  ; wire load estimate
CW_P1IB P1IB VSS 3f  ; wire load estimate
CW_BP   BP   VSS 10f ; wire load estimate: sample bus from the core's edge to the sub-ADC's, both halves routed alike, ~100 um
CW_BN   BN   VSS 10f ; wire load estimate
CW_IBH  IBH  VSS 10f ; wire load estimate: comparator bias current from the bias cell to the sub-ADC, ~100 um
CW_IBL  IBL  VSS 10f ; wire load estimate
CW_SH    SH    VSS 1f  ; wire load estimate: select lines from the sub-ADC's pins to the core's, which they face, ~10 um
CW_SHB   SHB   VSS 1f  ; wire load estimate
CW_SNH   SNH   VSS 1f  ; wire load estimate
CW_SNHB  SNHB  VSS 1f  ; wire load estimate
CW_SL    SL    VSS 1f  ; wire load estimate
CW_SLB   SLB   VSS 1f  ; wire load estimate
CW_SNL   SNL   VSS 1f  ; wire load estimate
CW_SNLB  SNLB  VSS 1f  ; wire load estimate
.ends midrac_analog

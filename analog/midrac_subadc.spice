* midrac_subadc: 1.5-bit sub-ADC of Midrac: two SC comparators and the phase-2 DAC select gates
*
* Function: H = [VBP - VBN > +Vref/4], L = [VBP - VBN > -Vref/4], decided at P1C's fall and held until
* the next strobe (D = H + L - 1). Select lines for the MDAC's reference switches, on transistors:
*   SH = P2.H, SNH = P2.notH, SL = P2.L, SNL = P2.notL, each with its complement (..B = NAND output).
* The selects follow a delayed copy of P2 (~0.2-0.5 ns): at the end of phase 2 the MDAC's summing-node
* switch (TP->X, on P2 itself) opens before any reference switch (midrac_dacsel).
* A level: instances (midrac_comp x 2, midrac_dacsel) and the wire loads of the nets it holds.
*
* Ports (direction, level):
*   BP BN        in   sample bus (MDAC C2 bottoms), 0.4-1.2 V per side, tracked in phase 1
*   VREFP VREFN  in   references 1.2 V / 0.4 V (thresholds, comparator top-plate reset level VREFN)
*   IBH IBL      in   10 uA each, pushed in by the bias cell (comparator H, comparator L)
*   P1 P1B       in   phase 1 and complement          P1C P1CB  strobe and complement (P1CB not used)
*   P2 P2B       in   phase 2 and complement
*   H L          out  decisions, full swing, valid ~2 ns after the strobe until the next strobe
*   SH SHB SNH SNHB SL SLB SNL SNLB  out  DAC selects (P2.H, its complement, P2.notH, ...), full swing
*   VDD VSS      supply 1.62-1.98 V, ground
*
.subckt midrac_subadc BP BN VREFP VREFN IBH IBL P1 P1B P1C P1CB P2 P2B H L
+ SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS

* Comparators: H at +Vref/4 (VRA = VREFP, VRB = VREFN), L at -Vref/4 (references swapped)
XCH BP BN VREFP VREFN VREFN IBH P1 P1B P1C P1CB P2 P2B H  HB VDD VSS midrac_comp
XCL BP BN VREFN VREFP VREFN IBL P1 P1B P1C P1CB P2 P2B L  LB VDD VSS midrac_comp

* Phase-2 DAC select gates (leaf cell midrac_dacsel: P2 delayed to P2S, NAND2 and inverter per line)
XSEL P2 H HB L LB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS midrac_dacsel

* Wire loads (nets held in this cell; H and L are ports, their wire loads are in midrac)
CWHB  HB  VSS 3f ; wire load estimate
CWLB  LB  VSS 3f ; wire load estimate
.ends midrac_subadc

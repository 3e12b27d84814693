* 1.5-bit sub-ADC
.subckt midrac_subadc BP BN VREFP VREFN IBH IBL P1 P1B P1C P1CB P2 P2B H L
+ SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS

* Comparators: H at +Vref/4 (VRA = VREFP, VRB = VREFN), L at -Vref/4 (references swapped)
XCH BP BN VREFP VREFN VREFN IBH P1 P1B P1C P1CB P2 P2B H  HB VDD VSS midrac_comp
XCL BP BN VREFN VREFP VREFN IBL P1 P1B P1C P1CB P2 P2B L  LB VDD VSS midrac_comp

* Phase-2 DAC select gates (leaf cell midrac_dacsel: P2 delayed to P2S, NAND2 and inverter per line)
XSEL P2 H HB L LB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS midrac_dacsel

* Wire loads (nets held in this cell; H and L are ports, their wire loads are in midrac)
CWHB  HB  VSS 17f ; wire load estimate: as extracted
CWLB  LB  VSS 17f ; wire load estimate: as extracted
.ends midrac_subadc

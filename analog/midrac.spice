* Midrac top cell
.subckt midrac VINP VINN VREFP VREFN IREF CLK RST_N TEST DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ VDD VSS
* the op-amp's output pins joined to the core's output nets
XANA VINP VINN VREFP VREFN IREF CLK FIRST CLKO H L OUTP OUTN OUTP OUTN VDD VSS midrac_analog
XLOG CLKO RST_N TEST H L FIRST DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS midrac_logic_if

* Wire loads of the nets held at this level: the analog part to the logic boundary
CW_H    H    VSS 5f  ; wire load estimate: decision from the sub-ADC's edge to the logic boundary, ~50 um
CW_L    L    VSS 5f  ; wire load estimate
CW_FST  FIRST VSS 5f ; wire load estimate
CW_CKO  CLKO VSS 5f  ; wire load estimate
.ends midrac

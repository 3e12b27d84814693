* midrac: 6-bit 4 MS/s fully differential merged-phase 1.5-bit cyclic ADC (SKY130), top cell
*
* Core (op-amp, CMFB, MDAC), sub-ADC (two SC comparators and the phase-2 DAC selects), clock
* generator, bias generator, reference decoupling, and the logic (sequencer and corrector,
* cosimulated) behind kit sky130_fd_sc_hd cells (midrac_logic_if). Five cycles of a 20 MHz clock
* per conversion; cycle 1's phase 1 (P3) samples the input onto the MDAC and both comparators at
* once, while the op-amp is reset; the comparators decide at P1C's fall in every phase 1.
*
* Ports (in order)
*   VINP VINN    in   input, CM 0.8 V, +-0.4 V each (1.6 Vpp differential)
*   VREFP VREFN  in   references 1.2 V / 0.4 V (Vref = 0.8 V differential), decoupled here
*   IREF         in   10 uA pushed into the pin, sunk to VSS by midrac_bias
*   CLK          in   20 MHz, 50 %, 0-VDD
*   RST_N        in   active-low reset; hold low until supply and bias settle; release while CLK is
*                     high, >= 2 ns after its rising edge and >= 5 ns before its falling edge
*   TEST         in   test mode select (the test-mode output is not built yet: DOUT is the code)
*   DOUT5..DOUT0 out  code, offset binary 0..62, 31 = mid-scale, DOUT5 most significant
*   DVALID       out  high for one clock period with each new code
*   VDD VSS      supply 1.62-1.98 V, ground
*
.subckt midrac VINP VINN VREFP VREFN IREF CLK RST_N TEST DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ VDD VSS
XBIAS IREF VBP VBPC VBNC VCMB VCMI IBH IBL VDD VSS midrac_bias
XCORE VINP VINN OUTP OUTN BP BN VREFP VREFN VCMI VBP VBPC VBNC VCMB
+ P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS midrac_core
XSUB BP BN VREFP VREFN IBH IBL P1 P1B P1C P1CB P2 P2B H L SH SHB SNH SNHB SL SLB SNL SNLB
+ VDD VSS midrac_subadc
XCLK CLK FIRST CLKO P1 P1B P1E P1EB P1C P1CB P2 P2B P3 P3B P1I P1IB VDD VSS midrac_clkgen
XLOG CLKO RST_N TEST H L FIRST DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS midrac_logic_if

* Reference decoupling: phase 2 draws ~0.3 pC from each reference into C1's halves; 10.9 pF on
* each (6 x 30 um x 30 um MIM) holds the first step to ~30 mV, recovered through the 50 ohm
* source (tau ~0.5 ns) within the first ~10 ns of a 23 ns phase.
XDCP VREFP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 ; VREFP decoupling, 10.9 pF
XDCN VREFN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6 ; VREFN decoupling, 10.9 pF

* Wire loads of the nets held at this level (no layout yet)
CW_P1   P1   VSS 15f ; wire load estimate: phase line to the MDAC, CMFB and both comparators, ~150 um
CW_P1B  P1B  VSS 15f ; wire load estimate
CW_P2   P2   VSS 15f ; wire load estimate
CW_P2B  P2B  VSS 15f ; wire load estimate
CW_P1E  P1E  VSS 8f  ; wire load estimate: MDAC only
CW_P1EB P1EB VSS 8f  ; wire load estimate
CW_P1C  P1C  VSS 8f  ; wire load estimate: both comparators
CW_P1CB P1CB VSS 8f  ; wire load estimate
CW_P3   P3   VSS 10f ; wire load estimate: MDAC and op-amp reset
CW_P3B  P3B  VSS 10f ; wire load estimate
CW_P1I  P1I  VSS 8f  ; wire load estimate
CW_P1IB P1IB VSS 8f  ; wire load estimate
CW_BP   BP   VSS 10f ; wire load estimate: sample bus from the MDAC to both comparators, ~100 um
CW_BN   BN   VSS 10f ; wire load estimate
CW_H    H    VSS 5f  ; wire load estimate: decisions to the logic boundary
CW_L    L    VSS 5f  ; wire load estimate
CW_FST  FIRST VSS 5f ; wire load estimate
CW_CKO  CLKO VSS 5f  ; wire load estimate
.ends midrac

* midrac: 6-bit 4 MS/s fully differential merged-phase 1.5-bit cyclic ADC (SKY130), top cell
*
* The analog part (midrac_analog: core of op-amp, CMFB and MDAC, sub-ADC of two SC comparators
* and the phase-2 DAC selects, clock generator, bias generator, reference decoupling) and the
* logic (sequencer and corrector, cosimulated) behind kit sky130_fd_sc_hd cells (midrac_logic_if). Five cycles of a 20 MHz clock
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
*   TEST         in   test mode select: every phase 1 samples the input, DOUT = {0000, H1, L1} and
*                     DVALID is high every clock
*   DOUT5..DOUT0 out  code, offset binary 0..62, 31 = mid-scale, DOUT5 most significant
*   DVALID       out  high for one clock period with each new code
*   VDD VSS      supply 1.62-1.98 V, ground
*
.subckt midrac VINP VINN VREFP VREFN IREF CLK RST_N TEST DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID
+ VDD VSS
* the op-amp's output pins joined to the core's output nets
XANA VINP VINN VREFP VREFN IREF CLK FIRST CLKO H L OUTP OUTN OUTP OUTN VDD VSS midrac_analog
XLOG CLKO RST_N TEST H L FIRST DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS midrac_logic_if

* Wire loads of the nets held at this level: the analog part to the logic boundary (no layout yet)
CW_H    H    VSS 8f  ; wire load estimate: decision to its two select gates and the logic boundary
CW_L    L    VSS 8f  ; wire load estimate
CW_FST  FIRST VSS 5f ; wire load estimate
CW_CKO  CLKO VSS 5f  ; wire load estimate
.ends midrac

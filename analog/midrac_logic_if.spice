* midrac_logic_if: boundary between the analog blocks and the cosimulated logic of Midrac
*
* The logic (rtl/midrac_logic.sv: sequencer, corrector and test-mode output) runs in Icarus
* Verilog under ngspice's d_cosim, compiled by `make logic` into build/logic/midrac_logic_cosim.vvp.
* Every signal crosses the boundary through a kit cell (sky130_fd_sc_hd__buf_2, as transistors):
*   input pin -> buf_2 -> adc_bridge -> d_cosim        d_cosim -> dac_bridge -> buf_2 -> output pin
*   (FIRST: d_cosim -> dac_bridge -> inv_2 -> FIRST)
* so no ideal source drives a pin or an analog block; the dac_bridges drive only kit-cell inputs.
* FIRST crosses inverted and leaves through sky130_fd_sc_hd__inv_2: d_cosim holds its outputs at 0
* until the logic runs, so the operating point already has the reset state (FIRST = 1).
* Delays, all set here (XSPICE's defaults are 1 ns): adc_bridge 10 ps; d_cosim 0.3 ns (a flop's
* clock-to-output); dac_bridge edges 0.2 ns. With the kit cells, FIRST moves ~0.8 ns after CLKO's
* fall (~1.1 ns after the CLK pin's).
* The bridges' levels follow the corner's supply parameter vdd (every deck sets it): the
* adc_bridges switch at vdd/2 with no undefined band (a clock never passes through X), the
* dac_bridges swing 0..vdd into the buf_2 inputs.
*
* Ports (in order)
*   CLKO   in   buffered converter clock from midrac_clkgen, 0-VDD
*   RST_N  in   active-low reset (pin); release it while CLK is high, >= 2 ns after its rising
*               edge and >= 5 ns before its falling edge
*   TEST   in   test mode select (pin), synchronised in the logic
*   H, L   in   sub-ADC decisions (comparators at +Vref/4 and -Vref/4), 0-VDD
*   FIRST  out  to midrac_clkgen: next phase 1 is P3 (cycle 1)
*   DOUT5..DOUT0 out  code, offset binary 0..62 (31 = mid-scale), DOUT5 most significant;
*                     {0000, H1, L1} in test mode
*   DVALID out  high for one clock period with each new code
*   VDD, VSS    supply of the kit cells
* In reset (RST_N low) FIRST = 1, DOUT = 0, DVALID = 0; no output is undefined once RST_N is low.

.subckt midrac_logic_if CLKO RST_N TEST H L FIRST DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS

* ---- inputs: kit buffers (A VGND VNB VPB VPWR X), then adc_bridges
XBCLK CLKO  VSS VSS VDD VDD BCLK  sky130_fd_sc_hd__buf_2
XBRST RST_N VSS VSS VDD VDD BRST  sky130_fd_sc_hd__buf_2
XBTST TEST  VSS VSS VDD VDD BTST  sky130_fd_sc_hd__buf_2
XBH   H     VSS VSS VDD VDD BH    sky130_fd_sc_hd__buf_2
XBL   L     VSS VSS VDD VDD BL    sky130_fd_sc_hd__buf_2
Cw_bclk BCLK VSS 5f ; wire load estimate
Cw_brst BRST VSS 5f ; wire load estimate
Cw_btst BTST VSS 5f ; wire load estimate
Cw_bh   BH   VSS 5f ; wire load estimate
Cw_bl   BL   VSS 5f ; wire load estimate
AIN [BCLK BRST BTST BH BL] [DCLK DRST DTST DH DL] midrac_logic_if_in
.model midrac_logic_if_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ---- the logic: inputs {CLK, RST_N, TEST, H, L}, outputs {~FIRST, DOUT[5:0], DVALID}, MSB first
AVL [DCLK DRST DTST DH DL] [DFIRSTN DD5 DD4 DD3 DD2 DD1 DD0 DDV] midrac_logic_if_vl
.model midrac_logic_if_vl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/midrac_logic_cosim.vvp"] delay=0.3n

* ---- outputs: dac_bridges into kit cells that drive the pins
AOUT [DFIRSTN DD5 DD4 DD3 DD2 DD1 DD0 DDV] [OFIRSTN OD5 OD4 OD3 OD2 OD1 OD0 ODV] midrac_logic_if_out
.model midrac_logic_if_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
XOFIRST OFIRSTN VSS VSS VDD VDD FIRST sky130_fd_sc_hd__inv_2 ; inverts FIRST back (reset state at the operating point); drives one clkgen input
XOD5    OD5    VSS VSS VDD VDD DOUT5  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD4    OD4    VSS VSS VDD VDD DOUT4  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD3    OD3    VSS VSS VDD VDD DOUT3  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD2    OD2    VSS VSS VDD VDD DOUT2  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD1    OD1    VSS VSS VDD VDD DOUT1  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD0    OD0    VSS VSS VDD VDD DOUT0  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XODV    ODV    VSS VSS VDD VDD DVALID sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load

.ends midrac_logic_if

* Cosimulated logic boundary
.subckt midrac_logic_if CLKO RST_N TEST H L FIRST DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID VDD VSS

* ---- inputs: kit buffers (A VGND VNB VPB VPWR X), then adc_bridges
* Cross the boundary through kit cells on both sides, so that no ideal source drives a pin or an
* analog block and the dac_bridges drive only kit-cell inputs
XBCLK CLKO  VSS VSS VDD VDD BCLK  sky130_fd_sc_hd__buf_2 ; buf_2: a kit buffer as the logic's input stage (its pin load and edge)
XBRST RST_N VSS VSS VDD VDD BRST  sky130_fd_sc_hd__buf_2 ; buf_2: a kit buffer as the logic's input stage (its pin load and edge)
XBTST TEST  VSS VSS VDD VDD BTST  sky130_fd_sc_hd__buf_2 ; buf_2: a kit buffer as the logic's input stage (its pin load and edge)
XBH   H     VSS VSS VDD VDD BH    sky130_fd_sc_hd__buf_2 ; buf_2: a kit buffer as the logic's input stage (its pin load and edge)
XBL   L     VSS VSS VDD VDD BL    sky130_fd_sc_hd__buf_2 ; buf_2: a kit buffer as the logic's input stage (its pin load and edge)
Cw_bclk BCLK VSS 5f ; wire load estimate
Cw_brst BRST VSS 5f ; wire load estimate
Cw_btst BTST VSS 5f ; wire load estimate
Cw_bh   BH   VSS 5f ; wire load estimate
Cw_bl   BL   VSS 5f ; wire load estimate
* Switch at vdd/2 with no undefined band, so that a clock never passes through X (vdd is the
* corner's supply parameter, which every deck sets). The delays set here replace XSPICE's
* defaults of 1 ns.
AIN [BCLK BRST BTST BH BL] [DCLK DRST DTST DH DL] midrac_logic_if_in
.model midrac_logic_if_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ---- the logic: inputs {CLK, RST_N, TEST, H, L}, outputs {~FIRST, DOUT[5:0], DVALID}, MSB first
* Load the Icarus image that `make logic` builds; its 0.3 ns delay stands for a flop's
* clock-to-output
AVL [DCLK DRST DTST DH DL] [DFIRSTN DD5 DD4 DD3 DD2 DD1 DD0 DDV] midrac_logic_if_vl
.model midrac_logic_if_vl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/midrac_logic_cosim.vvp"] delay=0.3n

* ---- outputs: dac_bridges into kit cells that drive the pins
* Swing 0..vdd into the kit cells with 0.2 ns edges. With the kit cells, FIRST moves ~0.8 ns
* after CLKO's fall (~1.1 ns after the CLK pin's).
AOUT [DFIRSTN DD5 DD4 DD3 DD2 DD1 DD0 DDV] [OFIRSTN OD5 OD4 OD3 OD2 OD1 OD0 ODV] midrac_logic_if_out
.model midrac_logic_if_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
XOFIRST OFIRSTN VSS VSS VDD VDD FIRST sky130_fd_sc_hd__inv_2 ; inverts FIRST back: d_cosim holds its outputs at 0 until the logic runs, so the operating point has FIRST = 1; drives one clkgen input
XOD5    OD5    VSS VSS VDD VDD DOUT5  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD4    OD4    VSS VSS VDD VDD DOUT4  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD3    OD3    VSS VSS VDD VDD DOUT3  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD2    OD2    VSS VSS VDD VDD DOUT2  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD1    OD1    VSS VSS VDD VDD DOUT1  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XOD0    OD0    VSS VSS VDD VDD DOUT0  sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load
XODV    ODV    VSS VSS VDD VDD DVALID sky130_fd_sc_hd__buf_2 ; buf_2: the kit buffer that drives the 50 fF pin load

.ends midrac_logic_if

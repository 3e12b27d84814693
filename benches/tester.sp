* tester: first-cycle thresholds through DOUT

*==== Include ===============================================================================
* Include the levels above the leaf cells (the run's netlist holds the leaf cells and the
* drawn core's extraction, its header the models); midrac/tester_bench.py points the logic
* boundary at a copy in the run folder and appends the control block
.include $ROOT/analog/midrac_logic_if.spice
.include $ROOT/analog/midrac_analog.spice
.include $ROOT/analog/midrac.spice

*==== Options ===============================================================================
.option method=gear klu reltol=2e-3

*==== Parameters ============================================================================
* RST_N released 10 ns after the second rising CLK edge, as in the convert deck
.param tclk=$TCLK tdel=$TDEL
.param trst={tdel+tclk+10n}
.csparam vmid={vdd/2}

*==== Force =================================================================================
* Supply through 1 ohm, references through 50 ohm
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VRP vrefp_src 0 1.2
RRP vrefp_src vrefp 50
VRN vrefn_src 0 0.4
RRN vrefn_src vrefn 50

* IREF from 10 Mohm // 2 pF
IIREF 0 iref 10u
RIREF iref 0 10meg
CIREF iref 0 2p

* CLK 0-vdd with 1 ns edges through 50 ohm, low at the operating point
VCLK clk_src 0 pulse(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50

* RST_N low until supply and bias settle, TEST high throughout
VRST rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
RRST rst_src rst_n 50
VTST tst_src 0 {vdd}
RTST tst_src test 50

* Input level altered by the control block in phase 2, after the comparators have decided;
* 1 kohm x 0.4 pF gives ~1 ns edges. CM 0.8 V, +-vd/2 a side through 50 ohm.
VD vd_raw 0 dc $VIN0
RVD vd_raw vd_src 1k
CVD vd_src 0 0.4p
VCM cm_src 0 0.8
EVP vinp_src cm_src vd_src 0 0.5
EVN vinn_src cm_src vd_src 0 -0.5
RVP vinp_src vinp 50
RVN vinn_src vinn 50

*==== DUT ===================================================================================
* The top cell with its 50 fF output loads
XDUT vinp vinn vrefp vrefn iref clk rst_n test d5 d4 d3 d2 d1 d0 dvalid vdd 0 midrac
CL5 d5 0 50f
CL4 d4 0 50f
CL3 d3 0 50f
CL2 d2 0 50f
CL1 d1 0 50f
CL0 d0 0 50f
CLV dvalid 0 50f

* Preset the nodes that only capacitors and off switches touch, as the convert deck does
.ic v(xdut.xana.xcore.xp)=0.4 v(xdut.xana.xcore.xn)=0.4 v(xdut.outp)=0.8 v(xdut.outn)=0.8
+ v(xdut.xana.xcore.cmc)=0.78

*==== Probe =================================================================================
* Save the sub-ADC's decisions for the bisection, the input and the output pins
.save v(xdut.h) v(xdut.l) v(vinp) v(vinn) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid)

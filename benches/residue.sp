* Residue at the end of phase 2

*==== Include ===============================================================================
* (signoff supplies the leaf cells, the drawn core as extracted from its layout, and the models;
* the levels above them are included here)
.include $ROOT/analog/midrac_analog.spice

*==== Options ===============================================================================
* Relax reltol to 2e-3 to save about a sixth of the run: against 1e-3 the codes of convert and
* the residue errors of residue move by at most 0.02 mV (tt, ss_cold).
.option method=gear klu reltol=2e-3

*==== Parameters ============================================================================
.param vdd=1.8 tclk=50n tdel=5n
* conversion k's cycle 1 starts at tdel + 5 k tclk; its input is applied 3 clocks earlier
.param tconv={5*tclk} tin={tdel-3*tclk}
* FIRST's edges: 1.3 ns after the CLK pin starts to fall (logic flop 0.3 ns + kit cells)
.param tfirst={tdel+tclk/2+1.3n}
.param tstop={tdel+45*tclk+10n} tafter={tdel+5*tclk}

*==== Force =================================================================================
* as benches/common/top_force.spice: supply through 1 ohm, references through 50 ohm, IREF
* from 10 Mohm // 2 pF, CLK 0-vdd with 1 ns edges through 50 ohm (low at the operating point)
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VRP vrefp_src 0 1.2
RRP vrefp_src vrefp 50
VRN vrefn_src 0 0.4
RRN vrefn_src vrefn 50
IIREF 0 iref 10u
RIREF iref 0 10meg
CIREF iref 0 2p
VCLK clk_src 0 pulse(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
* FIRST, inverted, 0.2 ns edges (the cosimulation's dac_bridge), into the kit inverter:
* low (FIRST high) at the operating point, so that the first phase 1 is P3
VFN firstn_src 0 pulse(0 {vdd} {tfirst} 0.2n 0.2n {4*tclk-0.2n} {tconv})
XFIRST firstn_src 0 0 vdd vdd first sky130_fd_sc_hd__inv_2
* input: CM 0.8 V, +-vd/2 a side through 50 ohm, 1 ns edges. One level a conversion:
*   c0 -0.78 V        warm-up from the operating point, not counted
*   c1, c2 +-0.78 V   full scale after full scale of the other sign (op-amp reset in P3)
*   c3, c4 +0.201 V, +0.199 V   either side of +Vref/4, c3 after -full scale
*   c5 0, c6 +0.78 V  mid-scale, then full scale before c7
*   c7, c8 -0.201 V, -0.199 V   either side of -Vref/4, c7 after +full scale
VD vd_src 0 pwl(0 -0.780
+ {tin+1*tconv} -0.780 {tin+1*tconv+1n} 0.780
+ {tin+2*tconv} 0.780 {tin+2*tconv+1n} -0.780
+ {tin+3*tconv} -0.780 {tin+3*tconv+1n} 0.201
+ {tin+4*tconv} 0.201 {tin+4*tconv+1n} 0.199
+ {tin+5*tconv} 0.199 {tin+5*tconv+1n} 0
+ {tin+6*tconv} 0 {tin+6*tconv+1n} 0.780
+ {tin+7*tconv} 0.780 {tin+7*tconv+1n} -0.201
+ {tin+8*tconv} -0.201 {tin+8*tconv+1n} -0.199
+ )
VCM cm_src 0 0.8
EVP vinp_src cm_src vd_src 0 0.5
EVN vinn_src cm_src vd_src 0 -0.5
RVP vinp_src vinp 50
RVN vinn_src vinn 50

*==== DUT ===================================================================================
* the top cell's analog part (analog/midrac_analog.spice: bias, core, sub-ADC, clock generator,
* reference decoupling and their wire loads); the logic's side of the boundary as the top cell
* has it: kit buf_2 inputs on CLKO, H, L (midrac_logic_if) and the top cell's wire loads
XANA vinp vinn vrefp vrefn iref clk first clko h l outp outn outp outn vdd 0 midrac_analog
XBCLK clko 0 0 vdd vdd bclk sky130_fd_sc_hd__buf_2
XBH   h    0 0 vdd vdd bh   sky130_fd_sc_hd__buf_2
XBL   l    0 0 vdd vdd bl   sky130_fd_sc_hd__buf_2
CBCLK bclk 0 5f
CBH   bh   0 5f
CBL   bl   0 5f
CW_H    h     0 8f ; the top cell's wire load estimates (analog/midrac.spice)
CW_L    l     0 8f
CW_FST  first 0 5f
CW_CKO  clko  0 5f

* transient start: the nodes that only capacitors and off switches touch at the operating point
* (CLK low: the phase-2 state), X and the CMFB control node CMC, preset near their cycling
* levels with the outputs (released at t = 0); left to gmin, X sat at ~80 mV, both outputs at
* ground, and the output common mode took ~1 us to recover
.ic v(xana.xcore.xp)=0.4 v(xana.xcore.xn)=0.4 v(outp)=0.8 v(outn)=0.8 v(xana.xcore.cmc)=0.78

*==== Measures ==============================================================================
* (midrac.residue, post: every residue and max_err_mv)
.csparam tstop={tstop}

*==== Probe =================================================================================
.save v(outp) v(outn) v(vinp) v(vinn) v(xana.p1e) v(xana.p2) v(xana.p3) v(h) v(l) v(vdd)

.control
set num_threads=1
set inner_nets = ( xana.xcore.xp xana.xcore.xn xana.xcore.cmc )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
* Step at most 0.2 ns, not the output step's 0.1: the same codes at every corner and residue
* errors within 0.09 mV (convert, residue; extracted core), for about a fifth less CPU
tran 0.1n $&tstop 0 0.2n
let outd = v(outp) - v(outn)
let vind = v(vinp) - v(vinn)
let p1e = v(xana.p1e)
let p2 = v(xana.p2)
let p3 = v(xana.p3)
let h = v(h)
let l = v(l)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata residue.dat outd vind p1e p2 p3 h l vdd
.endc
.end

* tester: first-cycle thresholds of Midrac, tester's staircase against a bisection on transistors
*
* Template of the tester bench's deck: midrac/tester_bench.py (a signoff command bench) fills in
* $ROOT, $TCLK, $TDEL and $VIN0, puts the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST after this
* title line, and appends the control block that steps the input (one DC level a clock period,
* altered between periods, stop / alter / resume in one ngspice session).
*
* Circuit: the first-cycle sampling path of the top cell (analog/midrac.spice) on transistors,
* without the cosimulated logic: bias, core (MDAC, op-amp, CMFB), sub-ADC, clock generator,
* reference decoupling and the top level's wire loads. FIRST comes from a kit inv_2 whose input is
* held low: FIRST is high, so every phase 1 is a cycle-1 sample (P3): the input goes onto the MDAC
* and both comparators, which decide at P1C's fall, 0.3-1 ns after CLK falls. The test-mode output
* is not built yet: H_1 and L_1 are read at the sub-ADC's outputs H and L, each loaded by a kit
* buf_2 as midrac_logic_if loads them.

*==== Include ===============================================================================
* (the leaf cells, the drawn core as extracted from its layout, and the models come from signoff;
* the levels above them are included here)
.include $ROOT/analog/midrac_subadc.spice
.include $ROOT/analog/midrac_clkgen_drv.spice
.include $ROOT/analog/midrac_clkgen.spice
.include $ROOT/analog/midrac_analog.spice

*==== Options ===============================================================================
* Relax reltol to 2e-3 to save about a seventh of the run: the thresholds found are those of
* reltol 1e-3 (tt, ss_cold).
.option method=gear klu tmax=0.5n reltol=2e-3

*==== Parameters ============================================================================
* vdd comes from the corner (the header); clock period and first rising CLK edge from the script
.param tclk=$TCLK tdel=$TDEL
.csparam vmid={vdd/2}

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
* Input: a DC level that the control block alters in phase 2 (15 ns after CLK falls, after P3
* and the comparators' input switches have opened); 1 kohm x 0.4 pF gives ~1 ns edges. CM 0.8 V,
* +-vd/2 a side through 50 ohm.
VD vd_raw 0 dc $VIN0
RVD vd_raw vd_src 1k
CVD vd_src 0 0.4p
VCM cm_src 0 0.8
EVP vinp_src cm_src vd_src 0 0.5
EVN vinn_src cm_src vd_src 0 -0.5
RVP vinp_src vinp 50
RVN vinn_src vinn 50
* FIRST from a kit inv_2 (A VGND VNB VPB VPWR Y), its input held low: FIRST high, every phase 1 is P3
VFN firstn_src 0 0
XFIRST firstn_src 0 0 vdd vdd first sky130_fd_sc_hd__inv_2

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

*==== Measures ==============================================================================
* (read by the control block at each stop: H, L and the applied differential input)

*==== Probe =================================================================================
.save v(h) v(l) v(vinp) v(vinn)

*==== control ===============================================================================
* (appended by midrac/tester_bench.py)

* model_residue: residues and thresholds for the model's fit

*==== Include ===============================================================================
* Include the levels above the leaf cells (signoff supplies the leaf cells, the drawn core as
* extracted from its layout, and the models). midrac/model_bench.py puts the corner's header and
* netlist after the title line, fills in $ROOT, $TCLK, $TDEL, $VIN0 and $TSTOP, and appends the
* control block, which steps the input once a clock period (stop, alter, resume) and bisects
* both thresholds.
.include $ROOT/analog/midrac_analog.spice

*==== Options ===============================================================================
* reltol 2e-3 as in the residue and tester decks
.option method=gear klu reltol=2e-3

*==== Parameters ============================================================================
* vdd comes from the corner (the header); clock period, first rising CLK edge and end from the script
.param tclk=$TCLK tdel=$TDEL
.csparam vmid={vdd/2}
.csparam tstop=$TSTOP

*==== Force =================================================================================
* supply through 1 ohm, references through 50 ohm, IREF from 10 Mohm // 2 pF, CLK 0-vdd with
* 1 ns edges through 50 ohm (low at the operating point)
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
* Input: a DC level that the control block alters 15 ns after CLK falls, after P3 and the
* comparators' input switches have opened; 1 kohm x 0.4 pF gives ~1 ns edges. CM 0.8 V,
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
* and resets the op-amp, so every phase 2 forms a cycle-1 residue from zero
VFN firstn_src 0 0
XFIRST firstn_src 0 0 vdd vdd first sky130_fd_sc_hd__inv_2

*==== DUT ===================================================================================
* the top cell's analog part without the cosimulated logic, and the logic's side of the boundary
* as the top cell has it: kit buf_2 inputs on CLKO, H, L (midrac_logic_if) and the top cell's wire
* loads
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

* Preset X, the outputs and the CMFB control node near their cycling levels, as the residue deck
* does: left to gmin, the output common mode takes ~1 us to recover.
.ic v(xana.xcore.xp)=0.4 v(xana.xcore.xn)=0.4 v(outp)=0.8 v(outn)=0.8 v(xana.xcore.cmc)=0.78

*==== Measures ==============================================================================
* (H and L read by the control block at each stop; residues and waveforms by the script)

*==== Probe =================================================================================
.save v(outp) v(outn) v(vinp) v(vinn) v(clk) v(xana.p1e) v(xana.p2) v(h) v(l) v(vdd)

*==== control ===============================================================================
* (appended by midrac/model_bench.py)

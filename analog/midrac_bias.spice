* Midrac bias generator
.subckt midrac_bias IREF VBP VBPC VBNC VCMB VCMI IBH IBL VDD VSS
* Devices are unit cells (nf = 1) repeated with m and mult, so that the mirrors scale exactly: every
* PMOS is the 5/0.5 unit of the op-amp's sources, the NMOS mirror 5/2 (layout/bias.tcl
* interdigitates each group with dummies). Junctions per unit: ad = as = 0.29 um x W,
* pd = ps = 2 (W + 0.29 um).

*---- NMOS reference: L = 2 for mirror accuracy at the different drain voltages -----------
* IREF sets every current: the cell has no self-biased loop and needs no start-up circuit
XMNR0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
* 10 uA into the PMOS reference
XMNR1 VBP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
* 5 uA into the VBPCC diode (one finger of the reference)
XMNR2 VBPCC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

*---- PMOS wide-swing cascode reference --------------------------------------------------
* MPB: diode with a high current density, Vsg = Vsg(cascode) + ~0.25 V, so the current sources
* below the cascodes sit at Vsd 0.23-0.26 V, just above their Vdsat
XMPB VBPCC VBPCC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reference source: the unit of every PMOS current source (1 uA/sq, Vdsat ~0.17 V)
XMPR RS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* reference cascode at 0.25 uA/sq (Vdsat ~0.1 V) for 1.2 V compliance at 1.62 V
XMPRC VBP VBPCC RS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4

*---- comparator bias currents IBH, IBL: copies of the reference and its cascode ----------
XMPH HS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPHC IBH VBPCC HS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMPL LS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPLC IBL VBPCC LS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4

*---- VCMI = 0.6 x V(VD): NMOS diode MNV like MNR0 (0.65-0.71 V over corners), divided
* by res_high_po units (ratio of like units: no sheet-resistance corner), 4 pF decoupling
XMPV VS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPVC VD VBPCC VS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMNV VD VD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
* divider: 10 units of ~28 kohm (w = 0.35, l = 27), 2.4 uA: VCMI at 6/10, VBPC at 5/10 of V(VD);
* source resistance 67 kohm at either tap
XRV1 VD RV1 VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV2 RV1 RV2 VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV3 RV2 RV3 VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV4 RV3 VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV5 VCMI VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV6 VBPC RV6 VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV7 RV6 RV7 VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV8 RV7 RV8 VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV9 RV8 RV9 VSS sky130_fd_pr__res_high_po w=0.35 l=27
XRV10 RV9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=27
* VBPC = 0.5 x V(VD), the tap one unit below VCMI (no current of its own): 0.31-0.34 V over
* the corners, which keeps the op-amp's first-stage PMOS cascode saturated at ff, 85 C, 1.62 V,
* where the lvt Vsg is lowest (the 0.4 tap left it at Vsd 0.10 V, A0 57 dB, opamp_ac)
* 4 pF decoupling (45 x 45 um in four 22.5 um units: the kit's generator draws at most 30 um): holds
* VCMI against the MDAC's top-plate charge dumps (tau = 270 ns; a 2 fC dump moves it 0.5 mV);
* bottom plates on VSS
XCV1 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCV2 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCV3 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCV4 VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

*---- VBNC: one unit's 10 uA into a long NMOS diode at high density: Vgs(cascode) + ~0.25 V
* (1.05-1.17 V), which leaves the op-amp's sinks 0.19-0.29 V and its cascodes >= 0.26 V over the
* corners
XMPN VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

*---- VCMB: replica of the op-amp's MNC (W/L = 3.2/1) at one reference unit (11 uA at Vsd ~1 V),
* the current MNC carries at balance with the op-amp's 21-unit tail: output CM 0.792-0.805 V
* (opamp_ac, four corners)
XMPC VCMB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNCB VCMB VCMB VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

*---- decoupling of the bias lines (MIM, bottom plate on the supply it refers to) ----------
* VBP: 2 pF (four 16 um units) keeps the gate line of the op-amp's PMOS sources quiet against
* the outputs' Cgd coupling (the line's own impedance is ~10 kohm)
XCBP1 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCBP2 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCBP3 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCBP4 VBP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCBPC VBPC VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCBNC VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* VCMB: 0.5 pF takes the CMFB refresh capacitors' charge each phase
XCCMB VCMB VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

*---- wire loads --------------------------------------------------------------------------
* The drawn block's extraction holds its wiring; the schematic carries no estimate, because each
* bias line's MIM is far larger. (IBH, IBL are ports: their wire loads are in midrac)
.ends midrac_bias

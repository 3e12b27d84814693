* Phase-2 DAC select gates
.subckt midrac_dacsel P2 H HB L LB SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS

*---------------------------------------------------------------------------------------------------
* Delayed phase 2 for the selects: P2 -> P2SN -> P2S. First stage L 0.5 for ~0.1-0.25 ns of delay;
* the second drives the four NAND gates (~12 fF).
* The delay makes the MDAC's TP->X switch (on P2) open before any reference switch at the end of
* phase 2, so the references' turn-off charge cannot reach X. The references join ~0.3 ns late.
*---------------------------------------------------------------------------------------------------
XD1N P2SN P2   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow first stage
XD1P P2SN P2   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slow first stage
XD2N P2S  P2SN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 4 NAND inputs
XD2P P2S  P2SN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives 4 NAND inputs

*---------------------------------------------------------------------------------------------------
* Select gates. ..B = NAND2(P2S, decision) drives the MDAC's VREFP pfets (lvt W 8 L 0.35, ~27 fF,
* + ~10 fF of wire): series nfets W 2, pfets W 2 for <= 0.3 ns edges at ss_cold. The true line is an
* inverter of it (drives one VREFN nfet W 3, ~6 fF + wire): nfet W 1, pfet W 2; it crosses ~0.05 ns after
* its complement. The decision is on the NAND's top nfet, P2S on the bottom one: P2S's edge discharges
* the output and the stack node, so its delay bounds the decision input's from above.
*---------------------------------------------------------------------------------------------------
* SHB = NAND(P2S, H), SH = not SHB
XH1 SHB  P2S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up, ~0.3 ns edge into 35 fF
XH2 SHB  H   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up, as XH1
XH3 SHB  H   NH1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (series, top), 2x for the stack
XH4 NH1  P2S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (series, bottom)
XH5 SH   SHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; SH inverter, ~10 fF load
XH6 SH   SHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; SH inverter, 2x for hole mobility
* SNHB = NAND(P2S, not H), SNH = not SNHB (same sizes as the SH gate)
XNH1 SNHB P2S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up
XNH2 SNHB HB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up
XNH3 SNHB HB  NNH1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (top)
XNH4 NNH1 P2S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (bottom)
XNH5 SNH  SNHB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; SNH inverter
XNH6 SNH  SNHB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; SNH inverter
* SLB = NAND(P2S, L), SL = not SLB (same sizes)
XL1 SLB  P2S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up
XL2 SLB  L   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up
XL3 SLB  L   NL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (top)
XL4 NL1  P2S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (bottom)
XL5 SL   SLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; SL inverter
XL6 SL   SLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; SL inverter
* SNLB = NAND(P2S, not L), SNL = not SNLB (same sizes)
XNL1 SNLB P2S VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up
XNL2 SNLB LB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-up
XNL3 SNLB LB  NNL1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (top)
XNL4 NNL1 P2S VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND pull-down (bottom)
XNL5 SNL  SNLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; SNL inverter
XNL6 SNL  SNLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; SNL inverter

* Wire load of the net held in this cell
CWP2S P2S VSS 3f ; wire load estimate: delayed P2 to the four NAND gates
.ends midrac_dacsel

* Non-overlapping clock generator

.subckt midrac_clkgen CLK FIRST CLKO P1 P1B P1E P1EB P1C P1CB P2 P2B P3 P3B P1I P1IB VDD VSS
* The decks must include the gate cells and midrac_clkgen_drv with this file.
* Sizes are set on the drawn block (layout/clkgen.tcl, extracted); each wire load estimate below is
* that net's wiring in the extraction, for schematic runs.

* ---- CLK input buffer: pin through 50 ohm; small first stage keeps the pin load ~3 fF
XIB1 CLK CB  VDD VSS midrac_clkgen_inv wn=0.6 wp=1.5  ; trip ~VDD/2 (wp/wn 2.5)
XIB2 CB  C   VDD VSS midrac_clkgen_inv wn=1.5 wp=3.6  ; drives the delay line, P1C gate, CLKO
Cw_cb CB VSS 3f ; wire load estimate
Cw_c C VSS 20f ; wire load estimate: runs across the block to the P1C gate
* CLKO to the logic boundary (0.3 ns after the CLK pin at tt)
XO1 C  CO1  VDD VSS midrac_clkgen_inv wn=0.5 wp=1.2
XO2 CO1 CLKO VDD VSS midrac_clkgen_inv wn=1 wp=2.5    ; ~10 fF kit-cell input and wire, ~0.1 ns edge
Cw_co1 CO1 VSS 4f ; wire load estimate

* ---- Delay line, 4.0 ns at tt (DA to CDB, extracted; 3.0 ns ff_cold, 5.5 ns ss_hot): it sets the
* time from P1C's fall to P1E's fall (3-6 ns) and P2's fall after CLK rises (~5 ns). Two RC sections
* with an odd number of inversions between them, so that each clock edge sees one rising and one
* falling RC crossing and the sum tau*(ln(1/x) + ln(1/(1-x))) hardly moves with the detector's trip
* x (1.39 tau at x = 0.5, 1.43 tau at 0.4). tau = 17 kohm x (100 fF + 10 fF of wiring) = 1.9 ns;
* the kit's corners move R and C together (ss +25 %, ff -22 %), gates move ~2.3x, so the delay is
* mostly RC.
XD0 C  DA  VDD VSS midrac_clkgen_inv wn=1 wp=2.5      ; Ron ~2 kohm << 17 kohm
Cw_da DA VSS 5f ; wire load estimate
XR1 DA RC1 VSS sky130_fd_pr__res_high_po w=0.35 l=17  ; ~17 kohm (0.97 kohm/um at w = 0.35 um, 0.7 kohm head)
XC1 RC1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7        ; ~100 fF, bottom plate (met3) on VSS
Cw_rc1 RC1 VSS 10f ; wire load estimate
XD1 RC1 DB VDD VSS midrac_clkgen_invlvt wn=0.42 wp=1  ; detector: small, limits crowbar on the slow ramp
XD1B DB DBB VDD VSS midrac_clkgen_inv wn=0.42 wp=0.84
XD1C DBB DC VDD VSS midrac_clkgen_inv wn=1 wp=2.5     ; drives the second section, Ron << R
Cw_db DB VSS 4f ; wire load estimate
Cw_dbb DBB VSS 4f ; wire load estimate
Cw_dc DC VSS 5f ; wire load estimate
XR2 DC RC2 VSS sky130_fd_pr__res_high_po w=0.35 l=17
XC2 RC2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Cw_rc2 RC2 VSS 10f ; wire load estimate
XD2 RC2 D2O VDD VSS midrac_clkgen_invlvt wn=0.42 wp=1 ; detector, same load as XD1 (one minimum inverter)
XD2B D2O D2OB VDD VSS midrac_clkgen_inv wn=0.42 wp=0.84
XD2C D2OB CDB VDD VSS midrac_clkgen_inv wn=1 wp=2.5   ; CDB = delayed clock, inverted; drives its wiring
XD3 CDB CD  VDD VSS midrac_clkgen_inv wn=0.84 wp=1.68 ; drives its wiring to the phase-2 NOR
Cw_d2o D2O VSS 3f ; wire load estimate
Cw_d2ob D2OB VSS 4f ; wire load estimate
Cw_cdb CDB VSS 13f ; wire load estimate
Cw_cd CD VSS 12f ; wire load estimate

* ---- Cross-coupled non-overlap pair, fed back from the loaded P1 and P2 lines
* X1 high: phase 1 allowed (delayed clock high and P2 low at its switch gates)
* Y2 high: phase 2 allowed (delayed clock low and P1 low at its switch gates)
* Each gap is the path after the line that falls: P1 -> two inverters, NOR, inverter, driver -> P2,
* and P2 -> NOR, inverter, two NANDs, driver -> P1. The phase-1 path holds two NANDs more, so P2
* feeds its NOR directly; on the lines' loads in the converter the gaps are 0.59-1.33 ns over the
* corners (window 0.5-1.5 ns).
XF1A P1  F1A VDD VSS midrac_clkgen_inv wn=0.42 wp=0.84 l=0.2 ; its L sets the gap after P1 falls
XF1B F1A P1D VDD VSS midrac_clkgen_inv wn=0.84 wp=1.68 ; drives its link to the phase-2 NOR
XN1 CDB P2  X1 VDD VSS midrac_clkgen_nor2 wn=0.6 wp=2.4 ; its size sets the gap after P2 falls
XN2 CD  P1D Y2 VDD VSS midrac_clkgen_nor2 wn=0.42 wp=1.68 ; series PMOS 4x the NMOS
Cw_f1a F1A VSS 5f ; wire load estimate
Cw_p1d P1D VSS 13f ; wire load estimate: across a stack to the phase-2 NOR
Cw_x1 X1 VSS 20f ; wire load estimate: across a stack to XX1B
Cw_y2 Y2 VSS 12f ; wire load estimate
* (P1 and P2 are ports: their routes inside the block are in its extraction)

* ---- Phase 1 family
XX1B X1 X1B VDD VSS midrac_clkgen_inv wn=1.68 wp=3.36 ; drives two NANDs, the tail delay and their wiring
Cw_x1b X1B VSS 15f ; wire load estimate
* tail delay: P1, P3, P1I fall 0.30-0.69 ns after P1E
XT1 X1B T1 VDD VSS midrac_clkgen_inv wn=0.42 wp=0.84
XT2 T1 X1D VDD VSS midrac_clkgen_inv wn=0.42 wp=0.84 l=0.3 ; its L sets the tail
Cw_t1 T1 VSS 5f ; wire load estimate
Cw_x1d X1D VSS 5f ; wire load estimate
* X1L = X1 or X1D: rises with X1, falls with X1D. X1E = X1 through a matched gate.
XGL X1B X1D X1L VDD VSS midrac_clkgen_nand2 wn=2.4 wp=2.4 ; fans out to three line gates in two stacks
XGE X1B VDD X1E VDD VSS midrac_clkgen_nand2 wn=2.4 wp=2.4 ; same gate as XGL, B tied high
Cw_x1l X1L VSS 23f ; wire load estimate: across the block to the P3 and P1I gates
Cw_x1e X1E VSS 15f ; wire load estimate
* line gates: every line passes one NAND2 so all rise together; each drives ~10-16 fF of wiring
XG1 X1L VDD     N1  VDD VSS midrac_clkgen_nand2 wn=2 wp=2       ; larger: the P1 driver's first stages
XG3 X1L FIRSTL  N3  VDD VSS midrac_clkgen_nand2 wn=1.2 wp=1.2   ; FIRST_L static through phase 1
XGI X1L FIRSTLB NI  VDD VSS midrac_clkgen_nand2 wn=1.2 wp=1.2
XGE2 X1E VDD    NE  VDD VSS midrac_clkgen_nand2 wn=1.2 wp=1.2
XGC X1E C       NC  VDD VSS midrac_clkgen_nand2 wn=1.2 wp=1.2   ; falls with the undelayed clock
Cw_n1 N1 VSS 16f ; wire load estimate
Cw_n3 N3 VSS 17f ; wire load estimate
Cw_ni NI VSS 13f ; wire load estimate
Cw_ne NE VSS 16f ; wire load estimate
Cw_nc NC VSS 11f ; wire load estimate
* drivers: each output for its line's load in the converter (benches/clkgen_edges.sp) and ~10 %
* for its wiring inside the block, edges <= 0.27 ns at ss
XDR1 N1 P1  P1B  VDD VSS midrac_clkgen_drv wn3=7.7 wp3=24.2 wnb=11.5 wpb=41 ; P1 235 fF; P1B 460 fF, the lvt PMOS switch gates
XDR3 N3 P3  P3B  VDD VSS midrac_clkgen_drv wn3=6.0 wp3=16.4 wnb=5.0 wpb=18.5 ; 190 fF each; the wider NMOS keeps P3's fall near P1's
XDRI NI P1I P1IB VDD VSS midrac_clkgen_drv wn3=3.1 wp3=9.7 wnb=3.1 wpb=9.7 ; 45 and 73 fF, sized for 100 fF
XDRE NE P1E P1EB VDD VSS midrac_clkgen_drv wn3=3.7 wp3=11.6 wnb=3.7 wpb=11.6 ; 40 fF; kept strong so that P1E falls early and sharp; P1EB unused
XDRC NC P1C P1CB VDD VSS midrac_clkgen_drv wn3=3.9 wp3=13.6 wnb=1.9 wpb=5.9 ; P1C 153 fF, the strobe with its wiring beside P1B; P1CB unused

* ---- Phase 2
XY2B Y2 N2 VDD VSS midrac_clkgen_inv wn=1.26 wp=2.52  ; drives XDR2's first stages; its size trims the gap after P1 falls
Cw_n2 N2 VSS 11f ; wire load estimate
XDR2 N2 P2 P2B VDD VSS midrac_clkgen_drv wn3=8.7 wp3=30.8 wnb=7.7 wpb=26.8 ; P2 341 fF, P2B 271 fF

* ---- FIRST_L latch, transparent while P2 is high, holds through phase 1
* FIRST is latched so that P3 = P1.FIRST_L and P1I = P1.notFIRST_L cannot glitch in phase 1.
* The latch starts defined: with CLK low at the operating point P2 is high and FIRST_L follows FIRST.
XLTN FIRST P2  LS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; input TG
XLTP FIRST P2B LS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLI1 LS LSB VDD VSS midrac_clkgen_inv wn=0.42 wp=0.84  ; minimum: static in phase 1
* keeper: clocked inverter LSB -> LS, on only while P2 is low, so it never fights the input TG;
* L = 0.3 on its data devices keeps it slower than the TG hand-over at the P2 edges
XLKP1 LKP LSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLKP2 LS  P2  LKP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLKN2 LS  P2B LKN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLKN1 LKN LSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLI2 LSB FIRSTL  VDD VSS midrac_clkgen_inv wn=0.42 wp=0.84
XLI3 FIRSTL FIRSTLB VDD VSS midrac_clkgen_inv wn=0.42 wp=0.84
Cw_ls LS VSS 11f ; wire load estimate
Cw_lsb LSB VSS 11f ; wire load estimate
Cw_lkp LKP VSS 4f ; wire load estimate
Cw_lkn LKN VSS 3f ; wire load estimate
Cw_fl FIRSTL VSS 14f ; wire load estimate: across two stacks to the P3 and P1I gates
Cw_flb FIRSTLB VSS 15f ; wire load estimate

.ends midrac_clkgen

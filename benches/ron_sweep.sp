Ron of every switch kind of midrac_mdac and midrac_comp, swept over the signal range (review finding R1)
* DC sweep of one variable s from 0 to 1: signal-path switches see V = 0.4 + 0.8 s (0.4-1.2 V), switches at
* X, TP, YP and VCMI see V = 0.3 + 0.2 s (0.3-0.5 V); reference switches sit at their reference.
* Each instance of the cell has one phase (or select) line high, every other switch off; one end of the
* switch under test is forced to V, the other to V + 1 mV through an ammeter: Ron = 1 mV / I. Internal
* nets (top plates, C1 bottoms, comparator plates) are forced by name, e.g. xt2.tpp. Run at ss_cold and
* ss_hot (1.62 V): the TGs are worst cold at mid-rail, the NMOS-only switches at ~0.4 V worst hot.
* Figures, per switch kind: ron_<kind>_kohm, the worst Ron over the sweep, and tau_<kind>_ns, the time
* constant it sets with the capacitance it drives (estimates in Parameters). Budgets (architecture.md):
*  - sampling (phase 1 window: 22 ns phase less the 0.4 ns P1E lead = 21.6 ns): the worst step on the bus
*    is 1.6 V differential (previous residue to full-scale input, or a reference to the residue on C1);
*    it must settle to 0.1 mV at the sample (0.2 mV at the residue, out of the 1.2 mV unallocated: the
*    error depends on the previous sample, which no model term follows, R9): ln(1.6 V / 0.1 mV) = 9.7 tau,
*    tau_samp_budget = 2.2 ns. Judged on the whole sampling path (tau_samp1_ns cycle 1, tau_sampk_ns
*    cycles 2-5) and on the phase-2 resets of the comparator plates and C3 (same 1.6 V, 21.6 ns).
*  - in-loop switches: pole >= 5 x crossover (R1): phase 2 beta*GBW ~0.45 x 190 MHz = 85 MHz (66 MHz at
*    ss_hot) -> tau <= 1/(2 pi 425 MHz) = 0.37 ns (S2f, TP->X, YP->VCMI, references); phase-1 hold loop
*    (beta ~0.8) ~170 MHz -> tau <= 0.19 ns (YP->X).
* Summary: tau_over_budget = worst tau / its budget over all of the above (must stay below 1), and
* ron_settle_ok = 1 when it does, else 0.

*------------------------------------------------------------------ Include
* (midrac_mdac and midrac_comp are supplied by the configuration's cell list)

*------------------------------------------------------------------ Options
.options reltol=1e-5 abstol=1e-15

*------------------------------------------------------------------ Parameters
.param dv=1m
* capacitances the switches drive (estimates until the core is drawn):
*  cbus 1.1 pF: sample bus in phase 1 = C1 + C2 (800 fF) + two comparator inputs (CI 96 fF behind its
*       floating top, ~45 fF each) + junctions of S3, S1i, S2f and the C1 bottom TGs (~130 fF) + wire 20 fF
*  c12 808 fF: C1 + C2 seen by TP->VCMI (with the top-plate wire); cu1 206 fF: one C1 unit + bottom wire
*  cfb 250 fF: S2f's phase-2 loop pole, C_BP + C2 in series with (C1 + C_X); cx 100 fF: X (op-amp input
*  pair + wire); c3 404 fF: C3 with its wire; cci 100 fF: comparator CI + bottom wire (the larger of CI
*  and CR); cgt 175 fF: comparator top (CI + CR + preamp gate + wire); rsrc 50 ohm: the input source
.param cbus=1.1p c12=808f cu1=206f cfb=250f cx=100f c3=404f cci=100f cgt=175f rsrc=50
* budgets (see the header)
.param tsamp=21.6n nsamp={log(1.6/0.1m)} fc2=85e6 fc1=170e6
.csparam cbus={cbus}
.csparam c12={c12}
.csparam cu1={cu1}
.csparam cfb={cfb}
.csparam cx={cx}
.csparam c3={c3}
.csparam cci={cci}
.csparam cgt={cgt}
.csparam rsrc={rsrc}
.csparam tsamp={tsamp}
.csparam nsamp={nsamp}
.csparam fc2={fc2}
.csparam fc1={fc1}

*------------------------------------------------------------------ Force
VDD vdd 0 {vdd}
VS  s   0 0
BSIG sig 0 v = 0.4 + 0.8*v(s)
BVX  vx  0 v = 0.3 + 0.2*v(s)
BSIGD sigd 0 v = v(sig) + dv
BVXD  vxd  0 v = v(vx) + dv
VRP vrp 0 1.2
VRN vrn 0 0.4
VRPD vrpd 0 {1.2 - 1m}
VRND vrnd 0 {0.4 + 1m}
VCM vcm 0 0.4
VOUT vout 0 0.8
IB 0 ib 10u
IB2 0 ib2 10u

*------------------------------------------------------------------ DUT
* port order: VINP VINN OUTP OUTN XP XN BP BN VREFP VREFN VCMI P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB
*             SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS
* S3 (P3): VINP = V, BP = V + 1 mV; X reset (P3): VCMI = V_x, XP = V_x + 1 mV
XT3  sig vout vout vout t3xp vcm t3bp vout vrp vrn t3cm 0 vdd 0 vdd 0 vdd vdd 0 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
VA3  sigd t3bp 0
VAX3 vxd  t3xp 0
BX3  t3cm 0 v = v(vx)
* S1i (P1I): OUTP = V, BP = V + 1 mV
XT1I vout vout sig vout vcm vcm ti1bp vout vrp vrn vcm 0 vdd 0 vdd 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
VA1I sigd ti1bp 0
* S2f (P2): OUTP = V, BP = V + 1 mV; TP->X (P2): XP = V_x, TP = V_x + 1 mV; YP->VCMI (P2): VCMI = V_x,
* YP = V_x + 1 mV
XT2  vout vout sig vout t2xp vcm t2bp vout vrp vrn t2cm 0 vdd 0 vdd vdd 0 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
VA2  sigd t2bp 0
BX2  t2xp 0 v = v(vx)
BC2  t2cm 0 v = v(vx)
VA2T vxd xt2.tpp 0
VA2Y vxd xt2.ypp 0
* C1a/C1b bottom-plate TGs (P1): BP = V + 1 mV, B1A = B1B = V; YP->X (P1): XP = V_x, YP = V_x + 1 mV
XT1  vout vout vout vout t1xp vcm t1bp vout vrp vrn vcm vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
BB1  t1bp 0 v = v(sigd)
VA1A sig xt1.b1ap 0
VA1B sig xt1.b1bp 0
BX1  t1xp 0 v = v(vx)
VA1Y vxd xt1.ypp 0
* TP->VCMI (P1E): VCMI = V_x, TP = V_x + 1 mV
XT1E vout vout vout vout vcm vcm vout vout vrp vrn t1ecm 0 vdd vdd 0 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
BC1E t1ecm 0 v = v(vx)
VA1E vxd xt1e.tpp 0
* reference switches (SH, SL high): P side C1a -> VREFP (pfet), N side C1a -> VREFN (nfet)
XTR  vout vout vout vout vcm vcm vout vout vrp vrn vcm 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd vdd 0 0 vdd vdd 0 midrac_mdac
VARP vrpd xtr.b1ap 0
VARN vrnd xtr.b1an 0
* comparator (+Vref/4 pins), port order: INP INN VRA VRB VLO IB P1 P1B P1C P1CB P2 P2B Q QB VDD VSS
* phase 1: input TG INP = V, CI bottom = V + 1 mV; CR bottoms on VRB (0.4 V) and VRA (1.2 V)
XC1  sig vout vrp vrn vrn ib vdd 0 vdd 0 0 vdd c1q c1qb vdd 0 midrac_comp
VAC1 sigd xc1.cip 0
VAC1R vrnd xc1.crp 0
VAC1S vrpd xc1.crn 0
* phase 2: CI bottoms to VRB/VRA, CR bottoms to VRA/VRB, tops to VLO
XC2  vout vout vrp vrn vrn ib2 0 vdd 0 vdd vdd 0 c2q c2qb vdd 0 midrac_comp
VAC2P vrnd xc2.cip 0
VAC2N vrpd xc2.cin 0
VAC2R vrpd xc2.crp 0
VAC2S vrnd xc2.crn 0
VAC2G vrnd xc2.gp 0

*------------------------------------------------------------------ Measures
* (in the control block, on the DC sweep)

*------------------------------------------------------------------ Probe
.save i(va3) i(vax3) i(va1i) i(va2) i(va2t) i(va2y) i(va1a) i(va1b) i(va1y) i(va1e) i(varp) i(varn)
+ i(vac1) i(vac1r) i(vac1s) i(vac2p) i(vac2n) i(vac2r) i(vac2s) i(vac2g)

*------------------------------------------------------------------ control
.control
set num_threads=1
dc vs 0 1 0.025
* worst Ron over the sweep, kohm (a switch that does not conduct gives a huge value, failing the budget)
let ron_s3_kohm   = vecmax(1m/abs(i(va3)))/1e3
let ron_s1i_kohm  = vecmax(1m/abs(i(va1i)))/1e3
let ron_s2f_kohm  = vecmax(1m/abs(i(va2)))/1e3
let ron_c1b_kohm  = vecmax(1m/abs(i(va1a)))/1e3
let rb = vecmax(1m/abs(i(va1b)))/1e3
if rb gt ron_c1b_kohm
  let ron_c1b_kohm = rb
end
let ron_tpcm_kohm = vecmax(1m/abs(i(va1e)))/1e3
let ron_tpx_kohm  = vecmax(1m/abs(i(va2t)))/1e3
let ron_ypx_kohm  = vecmax(1m/abs(i(va1y)))/1e3
let ron_ypcm_kohm = vecmax(1m/abs(i(va2y)))/1e3
let ron_xcm_kohm  = vecmax(1m/abs(i(vax3)))/1e3
let rrp = 1m/abs(i(varp))
let rrn = 1m/abs(i(varn))
let ron_refp_kohm = rrp[0]/1e3
let ron_refn_kohm = rrn[0]/1e3
let ron_cin_kohm  = vecmax(1m/abs(i(vac1)))/1e3
* comparator reference switches: CR in phase 1 (two), CI and CR in phase 2 (four), each at its reference
let r1 = 1m/abs(i(vac1r))
let r2 = 1m/abs(i(vac1s))
let r3 = 1m/abs(i(vac2p))
let r4 = 1m/abs(i(vac2n))
let r5 = 1m/abs(i(vac2r))
let r6 = 1m/abs(i(vac2s))
let ron_cref_kohm = r1[0]/1e3
if r2[0]/1e3 gt ron_cref_kohm
  let ron_cref_kohm = r2[0]/1e3
end
if r3[0]/1e3 gt ron_cref_kohm
  let ron_cref_kohm = r3[0]/1e3
end
if r4[0]/1e3 gt ron_cref_kohm
  let ron_cref_kohm = r4[0]/1e3
end
if r5[0]/1e3 gt ron_cref_kohm
  let ron_cref_kohm = r5[0]/1e3
end
if r6[0]/1e3 gt ron_cref_kohm
  let ron_cref_kohm = r6[0]/1e3
end
let rt = 1m/abs(i(vac2g))
let ron_ctop_kohm = rt[0]/1e3
* time constants, ns: each switch with the capacitance it drives
let tau_s3_ns   = ron_s3_kohm*$&cbus*1e12
let tau_s1i_ns  = ron_s1i_kohm*$&cbus*1e12
let tau_c1b_ns  = ron_c1b_kohm*$&cu1*1e12
let tau_tpcm_ns = ron_tpcm_kohm*$&c12*1e12
let tau_s2f_ns  = ron_s2f_kohm*$&cfb*1e12
let tau_tpx_ns  = ron_tpx_kohm*$&cx*1e12
let tau_ypx_ns  = ron_ypx_kohm*$&cx*1e12
let tau_ypcm_ns = ron_ypcm_kohm*$&c3*1e12
let tau_xcm_ns  = ron_xcm_kohm*$&cx*1e12
let tau_refp_ns = ron_refp_kohm*$&cu1*1e12
let tau_refn_ns = ron_refn_kohm*$&cu1*1e12
let tau_cin_ns  = ron_cin_kohm*$&cci*1e12
let tau_cref_ns = ron_cref_kohm*$&cci*1e12
let tau_ctop_ns = ron_ctop_kohm*$&cgt*1e12
* sampling paths (Elmore sum along the slowest branch, C1a: source, bus switch, C1a's bottom TG, C1a,
* TP->VCMI): cycle 1 through S3 from the 50 ohm source, cycles 2-5 through S1i from the op-amp output
let tau_samp1_ns = ((ron_s3_kohm + $&rsrc/1e3)*$&cbus + ron_tpcm_kohm*$&c12 + ron_c1b_kohm*$&cu1)*1e12
let tau_sampk_ns = (ron_s1i_kohm*$&cbus + ron_tpcm_kohm*$&c12 + ron_c1b_kohm*$&cu1)*1e12
* C3 cleared in cycle 1 through YP->X and X->VCMI in series
let tau_c3clr_ns = (ron_ypx_kohm + ron_xcm_kohm)*$&c3*1e12
* comparator: input TG and CR swap in phase 1 (settled by the strobe, 4 ns before P1E: 17.6 ns);
* CI, CR and the tops reset in phase 2 (21.6 ns, as the sampling path)
let tau_comp_ns = tau_cin_ns
if tau_cref_ns gt tau_comp_ns
  let tau_comp_ns = tau_cref_ns
end
* budgets, ns
let tau_samp_budget_ns = $&tsamp/$&nsamp*1e9
let tau_comp_budget_ns = ($&tsamp - 4n)/$&nsamp*1e9
let tau_loop2_budget_ns = 1/(2*pi*5*$&fc2)*1e9
let tau_loop1_budget_ns = 1/(2*pi*5*$&fc1)*1e9
* worst ratio to budget
let tau_over_budget = tau_samp1_ns/tau_samp_budget_ns
let q = tau_sampk_ns/tau_samp_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_c3clr_ns/tau_samp_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_comp_ns/tau_comp_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_ctop_ns/tau_samp_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_s2f_ns/tau_loop2_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_tpx_ns/tau_loop2_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_ypcm_ns/tau_loop2_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_refp_ns/tau_loop2_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_refn_ns/tau_loop2_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let q = tau_ypx_ns/tau_loop1_budget_ns
if q gt tau_over_budget
  let tau_over_budget = q
end
let ron_settle_ok = 0
if tau_over_budget lt 1
  let ron_settle_ok = 1
end
print ron_s3_kohm ron_s1i_kohm ron_s2f_kohm ron_c1b_kohm ron_tpcm_kohm ron_tpx_kohm ron_ypx_kohm
print ron_ypcm_kohm ron_xcm_kohm ron_refp_kohm ron_refn_kohm ron_cin_kohm ron_cref_kohm ron_ctop_kohm
print tau_s3_ns tau_s1i_ns tau_c1b_ns tau_tpcm_ns tau_s2f_ns tau_tpx_ns tau_ypx_ns tau_ypcm_ns tau_xcm_ns
print tau_refp_ns tau_refn_ns tau_cin_ns tau_cref_ns tau_ctop_ns
print tau_samp1_ns tau_sampk_ns tau_c3clr_ns tau_comp_ns
print tau_samp_budget_ns tau_comp_budget_ns tau_loop2_budget_ns tau_loop1_budget_ns
print tau_over_budget ron_settle_ok
.endc
.end

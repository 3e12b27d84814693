Ron of every switch kind of midrac_mdac and midrac_comp, swept over the signal range (review finding R1)
* DC sweep of one variable s from 0 to 1: signal-path switches see V = 0.4 + 0.8 s (0.4-1.2 V), switches at
* X, TP, YP and VCMI see V = 0.3 + 0.2 s (0.3-0.5 V); reference switches sit at their reference.
* Each instance of the cell has one phase (or select) line high, every other switch off; one end of the
* switch under test is forced to V, the other to V + 1 mV through an ammeter: Ron = 1 mV / I. Internal
* nets (top plates, C1 bottoms, comparator plates) are forced by name, e.g. xt2.tpp.
* Figures: worst Ron over the sweep per switch kind, in kohm, and the pole or time constant each sets
* with the capacitance it drives (estimates, named below).

*------------------------------------------------------------------ Include
* (midrac_mdac and midrac_comp are supplied by the configuration's cell list)

*------------------------------------------------------------------ Options
.options reltol=1e-5 abstol=1e-15

*------------------------------------------------------------------ Parameters
.param dv=1m
* capacitances the switches drive (estimates): S2f's phase-2 loop pole sees C_BP + C2 series (C1 + C_X),
* ~250 fF; S3 samples C1 + C2 + two comparators, ~1.05 pF; X/YP switches see C_X ~100 fF; a reference
* switch drives C1a, 200 fF; S1i drives C1 + C2 + comparators, ~1.05 pF
.param cfb=250f cs3=1.05p cx=100f cref=200f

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
let rs3  = 1m/abs(i(va3))
let rxc  = 1m/abs(i(vax3))
let rs1i = 1m/abs(i(va1i))
let rfb  = 1m/abs(i(va2))
let rtpx = 1m/abs(i(va2t))
let rypc = 1m/abs(i(va2y))
let rbpa = 1m/abs(i(va1a))
let rbpb = 1m/abs(i(va1b))
let rypx = 1m/abs(i(va1y))
let rtpc = 1m/abs(i(va1e))
let rrp  = 1m/abs(i(varp))
let rrn  = 1m/abs(i(varn))
let rcin = 1m/abs(i(vac1))
let rcr1 = 1m/abs(i(vac1r))
let rcr2 = 1m/abs(i(vac1s))
let rcr3 = 1m/abs(i(vac2p))
let rcr4 = 1m/abs(i(vac2n))
let rcr5 = 1m/abs(i(vac2r))
let rcr6 = 1m/abs(i(vac2s))
let rtop = 1m/abs(i(vac2g))
let ron_s3_max_kohm   = vecmax(rs3)/1e3
let ron_s1i_max_kohm  = vecmax(rs1i)/1e3
let ron_fb_max_kohm   = vecmax(rfb)/1e3
let ron_bp_max_kohm   = vecmax(rbpa)/1e3
if vecmax(rbpb)/1e3 > ron_bp_max_kohm
  let ron_bp_max_kohm = vecmax(rbpb)/1e3
end
let ron_tpcm_max_kohm = vecmax(rtpc)/1e3
let ron_tpx_max_kohm  = vecmax(rtpx)/1e3
let ron_ypx_max_kohm  = vecmax(rypx)/1e3
let ron_ypcm_max_kohm = vecmax(rypc)/1e3
let ron_xcm_max_kohm  = vecmax(rxc)/1e3
let ron_refp_kohm     = rrp[0]/1e3
let ron_refn_kohm     = rrn[0]/1e3
let ron_cin_max_kohm  = vecmax(rcin)/1e3
let ron_cref_max_kohm = rcr1[0]/1e3
if rcr2[0]/1e3 > ron_cref_max_kohm
  let ron_cref_max_kohm = rcr2[0]/1e3
end
if rcr3[0]/1e3 > ron_cref_max_kohm
  let ron_cref_max_kohm = rcr3[0]/1e3
end
if rcr4[0]/1e3 > ron_cref_max_kohm
  let ron_cref_max_kohm = rcr4[0]/1e3
end
if rcr5[0]/1e3 > ron_cref_max_kohm
  let ron_cref_max_kohm = rcr5[0]/1e3
end
if rcr6[0]/1e3 > ron_cref_max_kohm
  let ron_cref_max_kohm = rcr6[0]/1e3
end
let ron_ctop_kohm = rtop[0]/1e3
* poles and time constants the worst Ron sets (capacitances from the Parameters section)
let pole_fb_mhz  = 1/(2*pi*ron_fb_max_kohm*1e3*250f)/1e6
let pole_ypx_mhz = 1/(2*pi*ron_ypx_max_kohm*1e3*100f)/1e6
let pole_tpx_mhz = 1/(2*pi*ron_tpx_max_kohm*1e3*100f)/1e6
let pole_ref_mhz = 1/(2*pi*ron_refp_kohm*1e3*200f)/1e6
let tau_s3_ns    = ron_s3_max_kohm*1e3*1.05p*1e9
let tau_s1i_ns   = ron_s1i_max_kohm*1e3*1.05p*1e9
print ron_s3_max_kohm ron_s1i_max_kohm ron_fb_max_kohm ron_bp_max_kohm ron_tpcm_max_kohm ron_tpx_max_kohm
print ron_ypx_max_kohm ron_ypcm_max_kohm ron_xcm_max_kohm ron_refp_kohm ron_refn_kohm
print ron_cin_max_kohm ron_cref_max_kohm ron_ctop_kohm
print pole_fb_mhz pole_ypx_mhz pole_tpx_mhz pole_ref_mhz tau_s3_ns tau_s1i_ns
.endc
.end

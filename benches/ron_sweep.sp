* Switch on-resistance sweep

*------------------------------------------------------------------ Include
* (midrac_mdac, midrac_cmfb and midrac_subadc are supplied by the configuration's cell list)
* The MDAC and CMFB run on their schematics with wire-load estimates, not on the drawn core's
* extraction; the comparators' switches run in the drawn sub-ADC's extraction

*------------------------------------------------------------------ Options
.options reltol=1e-5 abstol=1e-15

*------------------------------------------------------------------ Parameters
.param vdd=1.8 dv=1m
* capacitances the switches drive (estimates until the core is drawn):
*  cbus 1.1 pF: sample bus in phase 1 = C1 + C2 (800 fF) + two comparator inputs (CI 96 fF behind its
*       floating top, ~45 fF each) + junctions of S3, S1i, S2f and the C1 bottom TGs (~130 fF) + wire 20 fF
*  c12 808 fF: C1 + C2 seen by TP->VCMI (with the top-plate wire); cu1 206 fF: one C1 unit + bottom wire
*  cfb 250 fF: S2f's phase-2 loop pole, C_BP + C2 in series with (C1 + C_X); cx 100 fF: X (op-amp input
*  pair + wire); c3 404 fF: C3 with its wire; cci 100 fF: comparator CI + bottom wire (the larger of CI
*  and CR); cgt 175 fF: comparator top (CI + CR + preamp gate + wire); rsrc 50 ohm: the input source;
*  ccr 35 fF: a CMFB refresh capacitor with its wire
.param cbus=1.1p c12=808f cu1=206f cfb=250f cx=100f c3=404f cci=100f cgt=175f rsrc=50 ccr=35f
* budgets: a 1.6 V step settles to 0.1 mV in the 21.6 ns sampling window (22 ns less the 0.4 ns
* P1E lead); in-loop poles >= 5 x the crossover, 85 MHz in phase 2 and 170 MHz in the phase-1 hold
* loop; the comparator samples are settled by the strobe, up to 6 ns before P1E.
* TGs are worst at ss_cold near mid-rail, the NMOS-only switches at ss_hot near 0.4 V.
.param tsamp=21.6n tlead=6n nsamp={log(1.6/0.1m)} fc2=85e6 fc1=170e6
.csparam cbus={cbus}
.csparam c12={c12}
.csparam cu1={cu1}
.csparam cfb={cfb}
.csparam cx={cx}
.csparam c3={c3}
.csparam cci={cci}
.csparam cgt={cgt}
.csparam rsrc={rsrc}
.csparam ccr={ccr}
.csparam tsamp={tsamp}
.csparam tlead={tlead}
.csparam nsamp={nsamp}
.csparam fc2={fc2}
.csparam fc1={fc1}

*------------------------------------------------------------------ Force
VDD vdd 0 {vdd}
VS  s   0 0
* P side signal 0.4-1.2 V, N side the opposite; summing-node level 0.3-0.5 V
BSIG  sig  0 v = 0.4 + 0.8*v(s)
BSIGN sign 0 v = 1.2 - 0.8*v(s)
BVX   vx   0 v = 0.3 + 0.2*v(s)
BSIGD  sigd  0 v = v(sig) + dv
BSIGND signd 0 v = v(sign) + dv
BVXD   vxd   0 v = v(vx) + dv
VRP vrp 0 1.2
VRN vrn 0 0.4
VRPD vrpd 0 {1.2 - 1m}
VRND vrnd 0 {0.4 + 1m}
VCM vcm 0 0.4
VOUT vout 0 0.8
IB 0 ib 10u
IB2 0 ib2 10u
IBL 0 ibl 10u
IBL2 0 ibl2 10u

*------------------------------------------------------------------ DUT
* port order: VINP VINN OUTP OUTN XP XN BP BN VREFP VREFN VCMI P1 P1B P1E P1EB P2 P2B P3 P3B P1I P1IB
*             SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS
* S3 (P3): VIN = V, B = V + 1 mV; X reset (P3): VCMI = V_x, X = V_x + 1 mV
XT3  sig sign vout vout t3xp t3xn t3bp t3bn vrp vrn t3cm 0 vdd 0 vdd 0 vdd vdd 0 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
VA3   sigd  t3bp 0
VA3N  signd t3bn 0
VAX3  vxd   t3xp 0
VAX3N vxd   t3xn 0
BX3  t3cm 0 v = v(vx)
* S1i (P1I): OUT = V, B = V + 1 mV
XT1I vout vout sig sign vcm vcm ti1bp ti1bn vrp vrn vcm 0 vdd 0 vdd 0 vdd 0 vdd vdd 0
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
VA1I  sigd  ti1bp 0
VA1IN signd ti1bn 0
* S2f (P2): OUT = V, B = V + 1 mV; TP->X (P2): X = V_x, TP = V_x + 1 mV; YP->VCMI (P2): VCMI = V_x,
* YP = V_x + 1 mV
XT2  vout vout sig sign t2xp t2xn t2bp t2bn vrp vrn t2cm 0 vdd 0 vdd vdd 0 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
VA2   sigd  t2bp 0
VA2N  signd t2bn 0
BX2  t2xp 0 v = v(vx)
BX2N t2xn 0 v = v(vx)
BC2  t2cm 0 v = v(vx)
VA2T  vxd xt2.tpp 0
VA2TN vxd xt2.tpn 0
VA2Y  vxd xt2.ypp 0
VA2YN vxd xt2.ypn 0
* C1a/C1b bottom-plate TGs (P1): B = V + 1 mV, B1A = B1B = V; YP->X (P1E, high here with P1; the
* top plates then sit at VCMI, which touches neither measurement): X = V_x, YP = V_x + 1 mV
XT1  vout vout vout vout t1xp t1xn t1bp t1bn vrp vrn vcm vdd 0 vdd 0 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
BB1  t1bp 0 v = v(sigd)
BB1N t1bn 0 v = v(signd)
VA1A  sig  xt1.b1ap 0
VA1B  sig  xt1.b1bp 0
VA1AN sign xt1.b1an 0
VA1BN sign xt1.b1bn 0
BX1  t1xp 0 v = v(vx)
BX1N t1xn 0 v = v(vx)
VA1Y  vxd xt1.ypp 0
VA1YN vxd xt1.ypn 0
* TP->VCMI (P1E): VCMI = V_x, TP = V_x + 1 mV
XT1E vout vout vout vout vcm vcm vout vout vrp vrn t1ecm 0 vdd vdd 0 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 midrac_mdac
BC1E t1ecm 0 v = v(vx)
VA1E  vxd xt1e.tpp 0
VA1EN vxd xt1e.tpn 0
* reference switches, each at its reference 1 mV inside it. SH, SL high: P side C1a, C1b -> VREFP
* (pfets), N side C1a, C1b -> VREFN (nfets); SNH, SNL high: the other four
XTR  vout vout vout vout vcm vcm vout vout vrp vrn vcm 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd vdd 0 0 vdd vdd 0 midrac_mdac
VARP  vrpd xtr.b1ap 0
VARPB vrpd xtr.b1bp 0
VARN  vrnd xtr.b1an 0
VARNB vrnd xtr.b1bn 0
XTR2 vout vout vout vout vcm vcm vout vout vrp vrn vcm 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd vdd 0 vdd 0 midrac_mdac
VAR2N  vrnd xtr2.b1ap 0
VAR2NB vrnd xtr2.b1bp 0
VAR2P  vrpd xtr2.b1an 0
VAR2PB vrpd xtr2.b1bn 0
* comparators: the sub-ADC, port order BP BN VREFP VREFN IBH IBL P1 P1B P1C P1CB P2 P2B H L
* SH SHB SNH SNHB SL SLB SNL SNLB VDD VSS; the H comparator's switches (+Vref/4: VRA = VREFP,
* VRB = VLO = VREFN) through its flat nets
* phase 1: input TGs IN = V, CI bottom = V + 1 mV; CR bottoms on VRB (0.4 V) and VRA (1.2 V)
XS1  sig sign vrp vrn ib ibl vdd 0 vdd 0 0 vdd s1h s1l s1sh s1shb s1snh s1snhb s1sl s1slb s1snl s1snlb
+ vdd 0 midrac_subadc
VAC1  sigd  xs1.xch_cip 0
VAC1N signd xs1.xch_cin 0
VAC1R vrnd xs1.xch_crp 0
VAC1S vrpd xs1.xch_crn 0
* phase 2: CI bottoms to VRB/VRA, CR bottoms to VRA/VRB, tops to VLO
XS2  vout vout vrp vrn ib2 ibl2 0 vdd 0 vdd vdd 0 s2h s2l s2sh s2shb s2snh s2snhb s2sl s2slb s2snl s2snlb
+ vdd 0 midrac_subadc
VAC2P vrnd xs2.xch_cip 0
VAC2N vrpd xs2.xch_cin 0
VAC2R vrpd xs2.xch_crp 0
VAC2S vrnd xs2.xch_crn 0
VAC2G vrnd xs2.xch_gp 0
VAC2H vrnd xs2.xch_gn 0
* CMFB, port order: OUTP OUTN CMC VCMB VREFP VREFN P1 P1B P2 P2B VDD VSS
* phase 1: refresh caps across OUT (= V) and CMC (= V): bottoms and tops at V + 1 mV
XCM1 sig sign sig vout vrp vrn vdd 0 0 vdd vdd 0 midrac_cmfb
VAM1  sigd  xcm1.brp 0
VAM1N signd xcm1.brn 0
VAM1T sigd  xcm1.trp 0
VAM1U sigd  xcm1.trn 0
* phase 2: bottoms to VREFP/VREFN (at the reference), tops to VCMB (= V)
XCM2 vout vout vout sig vrp vrn 0 vdd vdd 0 vdd 0 midrac_cmfb
VAM2P vrpd xcm2.brp 0
VAM2N vrnd xcm2.brn 0
VAM2T sigd xcm2.trp 0
VAM2U sigd xcm2.trn 0

*------------------------------------------------------------------ Measures
* (in the control block, on the DC sweep, each ammeter checked)

*------------------------------------------------------------------ Probe
.save i(va3) i(va3n) i(vax3) i(vax3n) i(va1i) i(va1in) i(va2) i(va2n) i(va2t) i(va2tn) i(va2y) i(va2yn)
+ i(va1a) i(va1b) i(va1an) i(va1bn) i(va1y) i(va1yn) i(va1e) i(va1en)
+ i(varp) i(varpb) i(varn) i(varnb) i(var2n) i(var2nb) i(var2p) i(var2pb)
+ i(vac1) i(vac1n) i(vac1r) i(vac1s) i(vac2p) i(vac2n) i(vac2r) i(vac2s) i(vac2g) i(vac2h)
+ i(vam1) i(vam1n) i(vam1t) i(vam1u) i(vam2p) i(vam2n) i(vam2t) i(vam2u)

*------------------------------------------------------------------ control
.control
set num_threads=1
set inner_nets = ( xs1.xch_cip xs1.xch_cin xs1.xch_crp xs1.xch_crn xs2.xch_cip xs2.xch_cin xs2.xch_crp xs2.xch_crn xs2.xch_gp xs2.xch_gn )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
dc vs 0 1 0.025
* ---- check every ammeter and take its worst Ron over the sweep, kohm
set nbad = 0
foreach am va3 va3n vax3 vax3n va1i va1in va2 va2n va2t va2tn va2y va2yn va1a va1b va1an va1bn va1y va1yn va1e va1en varp varpb varn varnb var2n var2nb var2p var2pb vac1 vac1n vac1r vac1s vac2p vac2n vac2r vac2s vac2g vac2h vam1 vam1n vam1t vam1u vam2p vam2n vam2t vam2u
  let ia = i($am)
  if length(ia) ne 41
    echo "ron_sweep: $am has not the 41 sweep points"
    let nb = $nbad + 1
    set nbad = "$&nb"
  else
    * one sign over the whole sweep and >= 1 nA (Ron <= 1 Mohm): the current flows through the switch
    if (vecmin(abs(ia)) lt 1n) | (vecmax(ia)*vecmin(ia) le 0)
      echo "ron_sweep: $am does not conduct, or its current changes sign"
      let nb = $nbad + 1
      set nbad = "$&nb"
    else
      let r_$am = vecmax(1m/abs(ia))/1e3
    end
  end
end
if $nbad gt 0
  echo "ron_sweep: $nbad ammeters failed their check; no figure"
  quit 1
end
* worst of the instances of a kind: the larger of a and b is (a + b + |a - b|)/2
let ron_s3_kohm   = (r_va3 + r_va3n + abs(r_va3 - r_va3n))/2
let ron_s1i_kohm  = (r_va1i + r_va1in + abs(r_va1i - r_va1in))/2
let ron_s2f_kohm  = (r_va2 + r_va2n + abs(r_va2 - r_va2n))/2
let ra = (r_va1a + r_va1b + abs(r_va1a - r_va1b))/2
let rb = (r_va1an + r_va1bn + abs(r_va1an - r_va1bn))/2
let ron_c1b_kohm  = (ra + rb + abs(ra - rb))/2
let ron_tpcm_kohm = (r_va1e + r_va1en + abs(r_va1e - r_va1en))/2
let ron_tpx_kohm  = (r_va2t + r_va2tn + abs(r_va2t - r_va2tn))/2
let ron_ypx_kohm  = (r_va1y + r_va1yn + abs(r_va1y - r_va1yn))/2
let ron_ypcm_kohm = (r_va2y + r_va2yn + abs(r_va2y - r_va2yn))/2
let ron_xcm_kohm  = (r_vax3 + r_vax3n + abs(r_vax3 - r_vax3n))/2
let ra = (r_varp + r_varpb + abs(r_varp - r_varpb))/2
let rb = (r_var2p + r_var2pb + abs(r_var2p - r_var2pb))/2
let ron_refp_kohm = (ra + rb + abs(ra - rb))/2
let ra = (r_varn + r_varnb + abs(r_varn - r_varnb))/2
let rb = (r_var2n + r_var2nb + abs(r_var2n - r_var2nb))/2
let ron_refn_kohm = (ra + rb + abs(ra - rb))/2
let ron_cin_kohm  = (r_vac1 + r_vac1n + abs(r_vac1 - r_vac1n))/2
* comparator reference switches: CR in phase 1 (two), CI and CR in phase 2 (four), each at its reference
let rr = vector(6)
let rr[0] = r_vac1r
let rr[1] = r_vac1s
let rr[2] = r_vac2p
let rr[3] = r_vac2n
let rr[4] = r_vac2r
let rr[5] = r_vac2s
let ron_cref_kohm = vecmax(rr)
let ron_ctop_kohm = (r_vac2g + r_vac2h + abs(r_vac2g - r_vac2h))/2
* CMFB switches: OUT and CMC sides in phase 1, references and VCMB in phase 2
let rr = vector(8)
let rr[0] = r_vam1
let rr[1] = r_vam1n
let rr[2] = r_vam1t
let rr[3] = r_vam1u
let rr[4] = r_vam2p
let rr[5] = r_vam2n
let rr[6] = r_vam2t
let rr[7] = r_vam2u
let ron_cmfb_kohm = vecmax(rr)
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
* the CMFB's refresh capacitor through two switches in series (bottom and top)
let tau_cmfb_ns = 2*ron_cmfb_kohm*$&ccr*1e12
* sampling paths (Elmore sum along the slowest branch, C1a: source, bus switch, C1a's bottom TG, C1a,
* TP->VCMI): cycle 1 through S3 from the 50 ohm source, cycles 2-5 through S1i from the op-amp output
let tau_samp1_ns = ((ron_s3_kohm + $&rsrc/1e3)*$&cbus + ron_tpcm_kohm*$&c12 + ron_c1b_kohm*$&cu1)*1e12
let tau_sampk_ns = (ron_s1i_kohm*$&cbus + ron_tpcm_kohm*$&c12 + ron_c1b_kohm*$&cu1)*1e12
* C3 cleared in cycle 1 through YP->X and X->VCMI in series
let tau_c3clr_ns = (ron_ypx_kohm + ron_xcm_kohm)*$&c3*1e12
* comparator: input TG and CR swap in phase 1 (settled by the strobe); CI, CR and the tops reset in
* phase 2 (21.6 ns, as the sampling path)
let tau_comp_ns = (tau_cin_ns + tau_cref_ns + abs(tau_cin_ns - tau_cref_ns))/2
* budgets, ns
let tau_samp_budget_ns = $&tsamp/$&nsamp*1e9
let tau_comp_budget_ns = ($&tsamp - $&tlead)/$&nsamp*1e9
let tau_loop2_budget_ns = 1/(2*pi*5*$&fc2)*1e9
let tau_loop1_budget_ns = 1/(2*pi*5*$&fc1)*1e9
* worst ratio to budget
let q = vector(13)
let q[0] = tau_samp1_ns/tau_samp_budget_ns
let q[1] = tau_sampk_ns/tau_samp_budget_ns
let q[2] = tau_c3clr_ns/tau_samp_budget_ns
let q[3] = tau_comp_ns/tau_comp_budget_ns
let q[4] = tau_ctop_ns/tau_samp_budget_ns
let q[5] = tau_cref_ns/tau_samp_budget_ns
let q[6] = tau_s2f_ns/tau_loop2_budget_ns
let q[7] = tau_tpx_ns/tau_loop2_budget_ns
let q[8] = tau_ypcm_ns/tau_loop2_budget_ns
let q[9] = tau_refp_ns/tau_loop2_budget_ns
let q[10] = tau_refn_ns/tau_loop2_budget_ns
let q[11] = tau_ypx_ns/tau_loop1_budget_ns
let q[12] = tau_cmfb_ns/tau_samp_budget_ns
let tau_over_budget = vecmax(q)
let ron_settle_ok = tau_over_budget lt 1
print ron_s3_kohm ron_s1i_kohm ron_s2f_kohm ron_c1b_kohm ron_tpcm_kohm ron_tpx_kohm ron_ypx_kohm
print ron_ypcm_kohm ron_xcm_kohm ron_refp_kohm ron_refn_kohm ron_cin_kohm ron_cref_kohm ron_ctop_kohm
print ron_cmfb_kohm
print tau_s3_ns tau_s1i_ns tau_c1b_ns tau_tpcm_ns tau_s2f_ns tau_tpx_ns tau_ypx_ns tau_ypcm_ns tau_xcm_ns
print tau_refp_ns tau_refn_ns tau_cin_ns tau_cref_ns tau_ctop_ns tau_cmfb_ns
print tau_samp1_ns tau_sampk_ns tau_c3clr_ns tau_comp_ns
print tau_samp_budget_ns tau_comp_budget_ns tau_loop2_budget_ns tau_loop1_budget_ns
print tau_over_budget ron_settle_ok
.endc
.end

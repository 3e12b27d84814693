* Op-amp open-loop and loop gain

*==== Include ===============================================================================
* (models, temperature and the cells midrac_opamp, midrac_cmfb, midrac_bias come from signoff)
* The blocks run on their schematics with wire-load estimates, not on the drawn core's extraction

*==== Options ===============================================================================
.option method=gear

*==== Parameters ============================================================================
* injection amplitudes (altered between the four AC runs)
.param vzp=1 vzn=-1 izp=0 izn=0
* DC paths of 1e13 H for the floating nodes: >= 6e13 ohm from 1 Hz up, so that the off switches
* (~4e10 ohm each at ss_hot) cannot pull the nodes. The levels agree with opamp_settle's transient
* at the same corner (CM within 3 mV).
.param lbig=1e13

*==== Force =================================================================================
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VREFP vrefp_s 0 1.2
VREFN vrefn_s 0 0.4

*==== DUT ===================================================================================
* lvt transmission gate, gates static (on)
.subckt tgon a b vdd vss wn=12 wp=24
XN a vdd b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP a vss b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgon
* lvt NMOS switch, on
.subckt nson a b vdd vss wn=4
XN a vdd b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends nson

* bias + op-amp + CMFB with their fixtures; P1/P2 static levels p1, p2 (0 or 1)
.subckt core outpa outna outp outn inp inn vcmi vrefp vrefn vdd vss p1=0 p2=1
IIREF vss iref 10u
RIREF iref vss 10meg
CIREF iref vss 2p
VAB vdd vddb 0
VAO vdd vddo 0
XBIAS iref vbp vbpc vbnc vcmb vcmi ibh ibl vddb vss midrac_bias
* the comparators sink IBH/IBL in their NMOS diodes
XDH ibh ibh vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL ibl ibl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP inp inn outpa outna cmc rst rstb vbp vbpc vbnc vddo vss midrac_opamp
VRST rst vss 0
VRSTB rstb vss {vdd}
VP1 p1 vss {p1*vdd}
VP1B p1b vss {(1-p1)*vdd}
VP2 p2 vss {p2*vdd}
VP2B p2b vss {(1-p2)*vdd}
XCMFB outp outn cmc vcmb vrefp vrefn p1 p1b p2 p2b vdd vss midrac_cmfb
* DC: CMFB steady state through a 1e13 H path
BCM cmcdc vss V = v(vcmb) + (v(outp)+v(outn))/2 - (v(vrefp)+v(vrefn))/2
LCM cmcdc cmc {lbig}
.ends core

* phase 2 (amplify), D = 0; differential output held at vod by the DC path
.subckt set2 outpa outna outp outn vrefp_s vrefn_s vdd vss vod=0
XC outpa outna outp outn xp xn vcmi vrp vrn vdd vss core p1=0 p2=1
RRP vrefp_s vrp 50
RRN vrefn_s vrn 50
* P half: S2f, C2, C1a/C1b and their selects, top-plate switch to X, C3 to VCMI
XS2FP outp bp vdd vss tgon
XC2PA tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2PB tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1AP tp b1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1BP tp b1bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSAP b1ap vrp vdd vss tgon wn=8 wp=16
XSBP b1bp vrn vdd vss tgon wn=8 wp=16
XSXP tp xp vdd vss nson
CPXP xp vss 100f
XC3PA yp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3PB yp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSYP yp vcmi vdd vss nson
CWP outp vss 50f
* N half
XS2FN outn bn vdd vss tgon
XC2NA tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2NB tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1AN tn b1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1BN tn b1bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSAN b1an vrn vdd vss tgon wn=8 wp=16
XSBN b1bn vrp vdd vss tgon wn=8 wp=16
XSXN tn xn vdd vss nson
CPXN xn vss 100f
XC3NA yn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3NB yn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSYN yn vcmi vdd vss nson
CWN outn vss 50f
* DC: unity differential loop to vod, input CM at VCMI
BXP xpdc vss V = v(vcmi) + (v(outp)-v(outn)-{vod})/2
BXN xndc vss V = v(vcmi) - (v(outp)-v(outn)-{vod})/2
LXP xpdc xp {lbig}
LXN xndc xn {lbig}
.ends set2

* phase 1 (hold): C3 in feedback, MDAC and comparators as load through the S1i TG
.subckt set1 outpa outna outp outn vrefp_s vrefn_s vdd vss
XC outpa outna outp outn xp xn vcmi vrp vrn vdd vss core p1=1 p2=0
RRP vrefp_s vrp 50
RRN vrefn_s vrn 50
* P half
XC3PA yp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3PB yp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSYP yp xp vdd vss nson
CPXP xp vss 50f
XS1IP outp bp vdd vss tgon
XC12PA tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC12PB tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC12PC tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC12PD tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSTP tp vcmi vdd vss nson
XCMPP bp vcmi sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
CWP outp vss 50f
* N half
XC3NA yn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3NB yn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSYN yn xn vdd vss nson
CPXN xn vss 50f
XS1IN outn bn vdd vss tgon
XC12NA tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC12NB tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC12NC tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC12ND tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XSTN tn vcmi vdd vss nson
XCMPN bn vcmi sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
CWN outn vss 50f
BXP xpdc vss V = v(vcmi) + (v(outp)-v(outn))/2
BXN xndc vss V = v(vcmi) - (v(outp)-v(outn))/2
LXP xpdc xp {lbig}
LXN xndc xn {lbig}
.ends set1

* four copies: phase 2 (xa), phase 1 (xb), phase 2 at the swing ends -0.8 V and +0.8 V (xlo, xhi)
XA oap oan op_a on_a vrefp_s vrefn_s vdd 0 set2 vod=0
XB obp obn op_b on_b vrefp_s vrefn_s vdd 0 set1
XLO ocp ocn op_c on_c vrefp_s vrefn_s vdd 0 set2 vod=-0.8
XHI odp odn op_d on_d vrefp_s vrefn_s vdd 0 set2 vod=0.8
* injection: vz with + on the network side, iz into the pin side. The break at each op-amp output
* cuts the differential loop and the CMFB sense loop at one point.
VZAP op_a oap dc 0 ac {vzp}
VZAN on_a oan dc 0 ac {vzn}
IZAP 0 oap dc 0 ac {izp}
IZAN 0 oan dc 0 ac {izn}
VZBP op_b obp dc 0 ac {vzp}
VZBN on_b obn dc 0 ac {vzn}
IZBP 0 obp dc 0 ac {izp}
IZBN 0 obn dc 0 ac {izn}
VZCP op_c ocp dc 0 ac {vzp}
VZCN on_c ocn dc 0 ac {vzn}
VZDP op_d odp dc 0 ac {vzp}
VZDN on_d odn dc 0 ac {vzn}

* starting guesses for the DC solution (the ideal DC loops above start from the rails otherwise)
.nodeset v(op_a)=0.8 v(on_a)=0.8 v(op_b)=0.8 v(on_b)=0.8 v(op_c)=0.4 v(on_c)=1.2 v(op_d)=1.2 v(on_d)=0.4
.nodeset v(xa.xp)=0.4 v(xa.xn)=0.4 v(xb.xp)=0.4 v(xb.xn)=0.4 v(xlo.xp)=0.4 v(xlo.xn)=0.4 v(xhi.xp)=0.4 v(xhi.xn)=0.4
.nodeset v(xa.xc.cmc)=0.8 v(xb.xc.cmc)=0.8 v(xlo.xc.cmc)=0.8 v(xhi.xc.cmc)=0.8

*==== Measures ==============================================================================
* (in the control block: the loop gains combine four AC runs)

*==== Probe =================================================================================
.save v(oap) v(oan) v(op_a) v(on_a) v(xa.xp) v(xa.xn) i(vzap) i(vzan)
.save v(obp) v(obn) v(op_b) v(on_b) i(vzbp) i(vzbn)
.save v(ocp) v(ocn) v(xlo.xp) v(xlo.xn) v(odp) v(odn) v(xhi.xp) v(xhi.xn)
.save v(vdd) v(xa.xc.cmc) v(xa.xc.vcmb) v(xa.vcmi) v(xa.xc.xop.gn) v(xa.xc.xop.dn) v(xa.xc.xop.s)
.save v(op_c) v(on_c) v(op_d) v(on_d) i(v.xa.xc.vao) i(v.xa.xc.vab)

*==== control ===============================================================================
.control
set num_threads=1
* ---- operating point: levels and the op-amp's branch currents (phase-2 copy)
op
let vd = v(vdd)
echo vdd_v = $&vd
let m = 1e6
let i_tail_ua = m*@m.xa.xc.xop.xmpt.msky130_fd_pr__pfet_01v8[id]
let i_in_p_ua = m*@m.xa.xc.xop.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let i_in_n_ua = m*@m.xa.xc.xop.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let i_sink_p_ua = m*@m.xa.xc.xop.xmn1.msky130_fd_pr__nfet_01v8[id]
let i_sink_n_ua = m*@m.xa.xc.xop.xmn2.msky130_fd_pr__nfet_01v8[id]
let i_cmc_ua = m*@m.xa.xc.xop.xmnc.msky130_fd_pr__nfet_01v8[id]
let i_cmd_ua = m*@m.xa.xc.xop.xmnd.msky130_fd_pr__nfet_01v8[id]
let i_out_p_ua = m*@m.xa.xc.xop.xmn6.msky130_fd_pr__nfet_01v8_lvt[id]
let i_out_n_ua = m*@m.xa.xc.xop.xmn5.msky130_fd_pr__nfet_01v8_lvt[id]
let idd_opamp_ma = 1e3*i(v.xa.xc.vao)
let idd_bias_ua = m*i(v.xa.xc.vab)
print i_tail_ua i_in_p_ua i_in_n_ua i_sink_p_ua i_sink_n_ua i_cmc_ua i_cmd_ua i_out_p_ua i_out_n_ua
print idd_opamp_ma idd_bias_ua
let out_cm_phi2_v = (v(op_a)+v(on_a))/2
let out_cm_phi1_v = (v(op_b)+v(on_b))/2
let cmc_v = v(xa.xc.cmc)
let vcmb_v = v(xa.xc.vcmb)
let vcmi_v = v(xa.vcmi)
let gn_v = v(xa.xc.xop.gn)
let dn_v = v(xa.xc.xop.dn)
let s_v = v(xa.xc.xop.s)
let vos_mv = 1e3*(v(op_a)-v(on_a))
let od_lo_v = v(op_c)-v(on_c)
let od_hi_v = v(op_d)-v(on_d)
print out_cm_phi2_v out_cm_phi1_v cmc_v vcmb_v vcmi_v s_v dn_v gn_v vos_mv od_lo_v od_hi_v

* ---- four AC runs: DM voltage, DM current, CM voltage, CM current injection
ac dec 20 1 10g
alterparam vzp=0
alterparam vzn=0
alterparam izp=1
alterparam izn=-1
reset
ac dec 20 1 10g
alterparam vzp=1
alterparam vzn=1
alterparam izp=0
alterparam izn=0
reset
ac dec 20 1 10g
alterparam vzp=0
alterparam vzn=0
alterparam izp=1
alterparam izn=1
reset
ac dec 20 1 10g

* ---- loop gains (vectors in the last AC plot)
* Tv = -v(y)/v(x), Ti = i_d/i_l with i_l into the network and i_d = iz - i_l into the pin,
* T = (Tv Ti - 1)/(Tv + Ti + 2); DM as P minus N, CM as P plus N
* phase 2, DM
let tv = -(ac1.v(oap)-ac1.v(oan))/(ac1.v(op_a)-ac1.v(on_a))
let il = -(ac2.i(vzap)-ac2.i(vzan))
let ti = (2-il)/il
let t2dm = (tv*ti-1)/(tv+ti+2)
* phase 2, CM
let tv = -(ac3.v(oap)+ac3.v(oan))/(ac3.v(op_a)+ac3.v(on_a))
let il = -(ac4.i(vzap)+ac4.i(vzan))
let ti = (2-il)/il
let t2cm = (tv*ti-1)/(tv+ti+2)
* phase 1, DM and CM
let tv = -(ac1.v(obp)-ac1.v(obn))/(ac1.v(op_b)-ac1.v(on_b))
let il = -(ac2.i(vzbp)-ac2.i(vzbn))
let ti = (2-il)/il
let t1dm = (tv*ti-1)/(tv+ti+2)
let tv = -(ac3.v(obp)+ac3.v(obn))/(ac3.v(op_b)+ac3.v(on_b))
let il = -(ac4.i(vzbp)+ac4.i(vzbn))
let ti = (2-il)/il
let t1cm = (tv*ti-1)/(tv+ti+2)
* open-loop differential gain of the loaded op-amp (phase-2 copy and the two swing ends)
let adm = -(ac1.v(oap)-ac1.v(oan))/(ac1.v(xa.xp)-ac1.v(xa.xn))
let alo = -(ac1.v(ocp)-ac1.v(ocn))/(ac1.v(xlo.xp)-ac1.v(xlo.xn))
let ahi = -(ac1.v(odp)-ac1.v(odn))/(ac1.v(xhi.xp)-ac1.v(xhi.xn))
let adm_db = db(adm)
let alo_db = db(alo)
let ahi_db = db(ahi)
let adm_ph = 180/pi*cph(adm)
let t2dm_db = db(t2dm)
let t2cm_db = db(t2cm)
let t1dm_db = db(t1dm)
let t1cm_db = db(t1cm)
let t2dm_ph = 180/pi*cph(t2dm)
let t2cm_ph = 180/pi*cph(t2cm)
let t1dm_ph = 180/pi*cph(t1dm)
let t1cm_ph = 180/pi*cph(t1cm)

* every measure starts from a failing value, so that a failed one cannot pass
let a0_db = -1
let a0_lo_db = -1
let a0_hi_db = -1
let gbw_hz = -1
let t_phi2_dm_db = -1
let t_phi2_cm_db = -1
let ugf_phi2_dm_hz = -1
let ugf_phi2_cm_hz = -1
let ugf_phi1_dm_hz = -1
let ugf_phi1_cm_hz = -1
let ph_phi2_dm_deg = -360
let ph_phi2_cm_deg = -360
let ph_phi1_dm_deg = -360
let ph_phi1_cm_deg = -360
meas ac a0_db find adm_db at=10
meas ac a0_lo_db find alo_db at=10
meas ac a0_hi_db find ahi_db at=10
* GBW from the gain at 10 MHz, on the single-pole slope: past a few hundred MHz the loaded gain
* levels off on the feed-forward through the compensation capacitors and need not cross 0 dB
let adm_mag = mag(adm)
let a_10meg = -1
meas ac a_10meg find adm_mag at=10e6
let gbw_hz = a_10meg*10e6
meas ac t_phi2_dm_db find t2dm_db at=10
meas ac t_phi2_cm_db find t2cm_db at=10
meas ac ugf_phi2_dm_hz when t2dm_db=0
meas ac ugf_phi2_cm_hz when t2cm_db=0
meas ac ugf_phi1_dm_hz when t1dm_db=0
meas ac ugf_phi1_cm_hz when t1cm_db=0
meas ac ph_phi2_dm_deg find t2dm_ph at=ugf_phi2_dm_hz
meas ac ph_phi2_cm_deg find t2cm_ph at=ugf_phi2_cm_hz
meas ac ph_phi1_dm_deg find t1dm_ph at=ugf_phi1_dm_hz
meas ac ph_phi1_cm_deg find t1cm_ph at=ugf_phi1_cm_hz
let gbw_mhz = gbw_hz/1e6
let ugf_phi2_dm_mhz = ugf_phi2_dm_hz/1e6
let ugf_phi2_cm_mhz = ugf_phi2_cm_hz/1e6
let ugf_phi1_dm_mhz = ugf_phi1_dm_hz/1e6
let ugf_phi1_cm_mhz = ugf_phi1_cm_hz/1e6
let pm_phi2_dm_deg = 180 + ph_phi2_dm_deg
let pm_phi2_cm_deg = 180 + ph_phi2_cm_deg
let pm_phi1_dm_deg = 180 + ph_phi1_dm_deg
let pm_phi1_cm_deg = 180 + ph_phi1_cm_deg
print a0_db a0_lo_db a0_hi_db t_phi2_dm_db t_phi2_cm_db
print gbw_mhz ugf_phi2_dm_mhz ugf_phi2_cm_mhz ugf_phi1_dm_mhz ugf_phi1_cm_mhz
print pm_phi2_dm_deg pm_phi2_cm_deg pm_phi1_dm_deg pm_phi1_cm_deg

* ---- offset at the residue: the phase-2 copy's output offset, which is its input offset under
* the unity DC loop, times the phase-2 noise gain (C1 + C2 + Cx)/C2, A0 over the loop gain at
* 10 Hz; the sign is the mid-scale residue's
* A failed measure leaves the residue offset at 1 V, which no row passes.
let t2dm_mag = mag(t2dm)
let a_10 = -1
let t_10 = -1
meas ac a_10 find adm_mag at=10
meas ac t_10 find t2dm_mag at=10
let noise_gain = -1
let res_offset_mv = 1e3
if (a_10 gt 0) & (t_10 gt 0)
  let noise_gain = a_10/t_10
  let res_offset_mv = op1.vos_mv*noise_gain
end
print noise_gain res_offset_mv
.endc

.end

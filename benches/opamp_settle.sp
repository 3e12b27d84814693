* Op-amp settling from reset

*==== Include ===============================================================================
* (models, temperature and the cells midrac_opamp, midrac_cmfb, midrac_bias come from signoff)
* The blocks run on their schematics with wire-load estimates, not on the drawn core's extraction

*==== Options ===============================================================================
.option method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7

*==== Parameters ============================================================================
* every cycle is cycle 1 with D = 0: the output steps from reset to 2 Vin = 0.8 V, the swing ends
.param vinp=1.0 vinn=0.6
* CMFB's stored level off by 0.2 V at t = 0
.param cm0=0.2
.param iimb=0
* hold cycle 20's phase 2 for 150 ns: its end is the final value
.param tper=50n tlast=1040n
.param lbig=1e13

*==== Force =================================================================================
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VINPS vinp_s 0 {vinp}
RINP vinp_s vinp 50
VINNS vinn_s 0 {vinn}
RINN vinn_s vinn 50
VREFPS vrefp_s 0 1.2
RREFP vrefp_s vrefp 50
VREFNS vrefn_s 0 0.4
RREFN vrefn_s vrefn 50
IIREF 0 iref 10u
RIREF iref 0 10meg
CIREF iref 0 2p
* periodic phases, then held after tlast: P2 high, P1/P3 low. 50 % points in each period: P2 falls
* at 4.5 ns, P1, P1E, P3 rise at 5.5 ns, P1E falls at 29.3 ns, P1 and P3 at 29.7 ns, P2 rises at 30.7 ns
VP1A p1a 0 PULSE(0 {vdd} 5.4n 0.2n 0.2n 24.0n {tper})
VP1EA p1ea 0 PULSE(0 {vdd} 5.4n 0.2n 0.2n 23.6n {tper})
VP2A p2a 0 PULSE({vdd} 0 4.4n 0.2n 0.2n 26.0n {tper})
VHOLD hold 0 PWL(0 0 {tlast} 0 {tlast+0.2n} 1)
BP1 p1 0 V = v(p1a)*(1-v(hold))
BP1B p1b 0 V = v(vdd) - v(p1)
BP1E p1e 0 V = v(p1ea)*(1-v(hold))
BP2 p2 0 V = v(p2a) + (v(vdd)-v(p2a))*v(hold)
BP2B p2b 0 V = v(vdd) - v(p2)
* every cycle is cycle 1: P3 = P1
BP3 p3 0 V = v(p1)
BP3B p3b 0 V = v(vdd) - v(p3)

*==== DUT ===================================================================================
.subckt tg a b en enb vdd vss wn=12 wp=24
XN a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tg
.subckt ns a b en vss wn=4
XN a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ns

VAB vdd vddb 0
VAO vdd vddo 0
XBIAS iref vbp vbpc vbnc vcmb vcmi ibh ibl vddb 0 midrac_bias
XDH ibh ibh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP xp xn outp outn cmc p3 p3b vbp vbpc vbnc vddo 0 midrac_opamp
XCMFB outp outn cmc vcmb vrefp vrefn p1 p1b p2 p2b vdd 0 midrac_cmfb
* tail-to-sink imbalance for the second run: ~0.4 V of CM shift on the first stage's ~200 kohm alone
IIMBP 0 xop.gp {iimb}
IIMBN 0 xop.gn {iimb}

* P half (N half mirrored; D = 0: C1a -> VREFP, C1b -> VREFN on the P side)
XS3P vinp bp p3 p3b vdd 0 tg
XC2PA tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2PB tp bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1AP tp b1ap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1BP tp b1bp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XJAP b1ap bp p1 p1b vdd 0 tg wn=8 wp=16
XJBP b1bp bp p1 p1b vdd 0 tg wn=8 wp=16
XSAP b1ap vrefp p2 p2b vdd 0 tg wn=8 wp=16
XSBP b1bp vrefn p2 p2b vdd 0 tg wn=8 wp=16
XS2FP outp bp p2 p2b vdd 0 tg
XS1IP outp bp 0 vdd vdd 0 tg
XTEP tp vcmi p1e 0 ns
XTXP tp xp p2 0 ns
CPXP xp 0 100f
XC3PA yp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3PB yp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XYXP yp xp p1 0 ns
XYCP yp vcmi p2 0 ns
XRXP xp vcmi p3 0 ns
XSCP bp bcp p1 p1b vdd 0 tg wn=2 wp=4
XCCP bcp vcmi sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
CWP outp 0 50f
* N half
XS3N vinn bn p3 p3b vdd 0 tg
XC2NA tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2NB tn bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1AN tn b1an sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1BN tn b1bn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XJAN b1an bn p1 p1b vdd 0 tg wn=8 wp=16
XJBN b1bn bn p1 p1b vdd 0 tg wn=8 wp=16
XSAN b1an vrefn p2 p2b vdd 0 tg wn=8 wp=16
XSBN b1bn vrefp p2 p2b vdd 0 tg wn=8 wp=16
XS2FN outn bn p2 p2b vdd 0 tg
XS1IN outn bn 0 vdd vdd 0 tg
XTEN tn vcmi p1e 0 ns
XTXN tn xn p2 0 ns
CPXN xn 0 100f
XC3NA yn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3NB yn outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XYXN yn xn p1 0 ns
XYCN yn vcmi p2 0 ns
XRXN xn vcmi p3 0 ns
XSCN bn bcn p1 p1b vdd 0 tg wn=2 wp=4
XCCN bcn vcmi sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
CWN outn 0 50f

* initial state at t = 0 (phase 2 of an earlier cycle): X from a unity DC loop around VCMI, the
* CMFB's stored level off by cm0 (output CM 0.8 V - cm0). The 1e13 H paths carry no current
* and do nothing once the transient runs.
BXP xpdc 0 V = v(vcmi) + (v(outp)-v(outn))/2
BXN xndc 0 V = v(vcmi) - (v(outp)-v(outn))/2
LXP xpdc xp {lbig}
LXN xndc xn {lbig}
BCM cmcdc 0 V = v(vcmb) + (v(outp)+v(outn))/2 - (v(vrefp)+v(vrefn))/2 + cm0
LCM cmcdc cmc {lbig}
.nodeset v(outp)=0.6 v(outn)=0.6 v(xp)=0.4 v(xn)=0.4 v(cmc)=0.8

*==== Measures ==============================================================================
* (in the control block, on vectors: settling at tset = 20 tper + 30.7 ns + 22 ns, 22 ns after
* cycle 20's P2 rises, the shortest phase over the corners; final value at tfin = 150 ns after it; reset levels at the end of cycle
* 19's P3; supply current averaged over cycle 19)

*==== Probe =================================================================================
.save v(outp) v(outn) v(xop.gp) v(xop.gn) v(vinp) v(vinn) v(cmc) i(vsup) i(vao) i(vab)

*==== control ===============================================================================
.control
set num_threads=1
tran 20p 1181n 0 50p
let tset = 20*50e-9 + 30.7e-9 + 22e-9
let tfin = 20*50e-9 + 30.7e-9 + 150e-9
let trst = 19*50e-9 + 29.5e-9
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let vg = v(xop.gp) - v(xop.gn)
let vgcm = (v(xop.gp) + v(xop.gn))/2
let vin = v(vinp) - v(vinn)
* every measure starts from a failing value
let vod_set = 99
let vod_fin = 0
let vcm_set = 99
let vcm_t0 = 99
let vod_rst = 99
let vg_rst = 99
let vgcm_set = 99
let vin_dm = 0
let isup = 0
let iop = 0
let ibias = 0
meas tran vod_set find vod at=$&tset
meas tran vod_fin find vod at=$&tfin
meas tran vcm_set find vcm at=$&tset
meas tran vcm_t0 find vcm at=1e-9
meas tran vod_rst find vod at=$&trst
meas tran vg_rst find vg at=$&trst
meas tran vgcm_set find vgcm at=$&tset
meas tran vin_dm find vin at=$&tset
meas tran isup avg i(vsup) from=950e-9 to=1000e-9
meas tran iop avg i(vao) from=950e-9 to=1000e-9
meas tran ibias avg i(vab) from=950e-9 to=1000e-9
let settle_err_mv = 1e3*(vod_set - vod_fin)
let static_err_mv = 1e3*(vod_fin - 2*vin_dm)
let vod_final_v = vod_fin
let out_cm_v = vcm_set
let out_cm_start_v = vcm_t0
let rst_od_mv = 1e3*vod_rst
let rst_g_mv = 1e3*vg_rst
let stage1_cm_v = vgcm_set
let idd_ma = -1e3*isup
let idd_opamp_ma = 1e3*iop
let idd_bias_ua = 1e6*ibias
* output CM at the end of each phase 2 (22 ns after P2 rises): the last cycle outside +-30 mV
setplot tran1
linearize v(outp) v(outn)
let cmv = (v(outp)+v(outn))/2
let k = 0
let cm_settle_us = 0
while k lt 20
  let idx = floor((k*50e-9 + 30.7e-9 + 22e-9)/20e-12 + 0.5)
  if abs(cmv[idx] - 0.8) gt 0.03
    let cm_settle_us = (k+1)*50e-3
  end
  let k = k + 1
end
print cm_settle_us
setplot tran1
print settle_err_mv static_err_mv vod_final_v out_cm_v out_cm_start_v
print rst_od_mv rst_g_mv stage1_cm_v idd_ma idd_opamp_ma idd_bias_ua
* ---- the same with a 2 uA imbalance into each first-stage node
alterparam iimb=2u
reset
tran 20p 1181n 0 50p
let tset = 20*50e-9 + 30.7e-9 + 22e-9
let vcm2 = (v(outp) + v(outn))/2
let vgcm2 = (v(xop.gp) + v(xop.gn))/2
let vcm_imb = 99
let vgcm_imb = 99
meas tran vcm_imb find vcm2 at=$&tset
meas tran vgcm_imb find vgcm2 at=$&tset
let stage1_cm_shift_mv = 1e3*abs(vgcm_imb - tran1.vgcm_set)
let out_cm_shift_mv = 1e3*abs(vcm_imb - tran1.vcm_set)
let out_cm_imb_v = vcm_imb
print stage1_cm_shift_mv out_cm_shift_mv out_cm_imb_v
.endc

.end

* Loop stability in phase 2 and phase 1

*==== Include ===============================================================================
* (signoff supplies the leaf cells, the drawn core as extracted from its layout, and the models;
* the levels above them are included here)
.include $ROOT/analog/midrac_analog.spice

*==== Options ===============================================================================
* default sparse solver: with KLU the AC operating point of the extracted core fell back to a
* point 0.8 V off the settled transient at every corner
.option method=gear

*==== Parameters ============================================================================
.param vdd=1.8 tclk=50n tdel=5n
* h1 = 1: phase-1 run (CLK held high after the clocks), 0: phase-2 run (held low)
.param h1=0
* CLK and FIRST levels at t = 0 (the AC runs' operating point): set to the held state
.param clk0=0 fn0=0
* the last CLK edge: the fall that starts the last phase 2 (the phase-2 run holds from there)
.param tlast={tdel+11*tclk+tclk/2}
* FIRST falls 1.3 ns after the CLK pin starts to fall (the logic's flop and kit cells)
.param tfirst={tlast+1.3n}
* held for 150 ns after the last edge
.param tstop={tdel+12*tclk+150n}
* bench-only operating-point paths: tran 1e15 ohm and 1 nH, AC 1 ohm and 1e13 H
.param rpin=1e15 lpin=1n rpinc=1e15
* pin levels (altered after the transient)
.param vpx=0.4 vpc=0.8 vpg=0.4

*==== Force =================================================================================
* as benches/common/top_force.spice: supply through 1 ohm, references through 50 ohm, IREF
* from 10 Mohm // 2 pF, CLK 0-vdd with 1 ns edges through 50 ohm
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VRP vrefp_src 0 1.2
RRP vrefp_src vrefp 50
VRN vrefn_src 0 0.4
RRN vrefn_src vrefn 50
IIREF 0 iref 10u
RIREF iref 0 10meg
CIREF iref 0 2p
* 12 clock periods, then held (h1)
VCLK clk_src 0 pwl(0 {clk0}
+ {tdel+0*tclk} 0 {tdel+0*tclk+1n} {vdd} {tdel+0*tclk+tclk/2} {vdd} {tdel+0*tclk+tclk/2+1n} 0
+ {tdel+1*tclk} 0 {tdel+1*tclk+1n} {vdd} {tdel+1*tclk+tclk/2} {vdd} {tdel+1*tclk+tclk/2+1n} 0
+ {tdel+2*tclk} 0 {tdel+2*tclk+1n} {vdd} {tdel+2*tclk+tclk/2} {vdd} {tdel+2*tclk+tclk/2+1n} 0
+ {tdel+3*tclk} 0 {tdel+3*tclk+1n} {vdd} {tdel+3*tclk+tclk/2} {vdd} {tdel+3*tclk+tclk/2+1n} 0
+ {tdel+4*tclk} 0 {tdel+4*tclk+1n} {vdd} {tdel+4*tclk+tclk/2} {vdd} {tdel+4*tclk+tclk/2+1n} 0
+ {tdel+5*tclk} 0 {tdel+5*tclk+1n} {vdd} {tdel+5*tclk+tclk/2} {vdd} {tdel+5*tclk+tclk/2+1n} 0
+ {tdel+6*tclk} 0 {tdel+6*tclk+1n} {vdd} {tdel+6*tclk+tclk/2} {vdd} {tdel+6*tclk+tclk/2+1n} 0
+ {tdel+7*tclk} 0 {tdel+7*tclk+1n} {vdd} {tdel+7*tclk+tclk/2} {vdd} {tdel+7*tclk+tclk/2+1n} 0
+ {tdel+8*tclk} 0 {tdel+8*tclk+1n} {vdd} {tdel+8*tclk+tclk/2} {vdd} {tdel+8*tclk+tclk/2+1n} 0
+ {tdel+9*tclk} 0 {tdel+9*tclk+1n} {vdd} {tdel+9*tclk+tclk/2} {vdd} {tdel+9*tclk+tclk/2+1n} 0
+ {tdel+10*tclk} 0 {tdel+10*tclk+1n} {vdd} {tdel+10*tclk+tclk/2} {vdd} {tdel+10*tclk+tclk/2+1n} 0
+ {tdel+11*tclk} 0 {tdel+11*tclk+1n} {vdd} {tlast} {vdd} {tlast+1n} 0
+ {tdel+12*tclk} 0 {tdel+12*tclk+1n} {h1*vdd})
RCLK clk_src clk 50
* FIRST, inverted, 0.2 ns edges (the cosimulation's dac_bridge), into the kit inverter. FIRST is
* high in every cycle and falls before the last phase 2 of the phase-1 run: the held phase 1 is a P1I
VFN firstn_src 0 pwl(0 {fn0} 1n 0 {tfirst} 0 {tfirst+0.2n} {h1*vdd})
XFIRST firstn_src 0 0 vdd vdd first sky130_fd_sc_hd__inv_2
* input -0.4 V differential (CM 0.8 V) through 50 ohm a side: D = -1, residue 0, and both decisions
* low, the state the comparators also take at a DC operating point
VINP vinp_src 0 0.6
VINN vinn_src 0 1.0
RVP vinp_src vinp 50
RVN vinn_src vinn 50

*==== DUT ===================================================================================
* the analog part as the top cell holds it, with the op-amp's pins (oap, oan) apart from the
* core's output nets (outp, outn)
XANA vinp vinn vrefp vrefn iref clk first clko h l outp outn oap oan vdd 0 midrac_analog
* the logic boundary's loads on CLKO, H, L: kit buf_2 inputs (midrac_logic_if)
XBCLK clko 0 0 vdd vdd bclk sky130_fd_sc_hd__buf_2
XBH   h    0 0 vdd vdd bh   sky130_fd_sc_hd__buf_2
XBL   l    0 0 vdd vdd bl   sky130_fd_sc_hd__buf_2
CBCLK bclk 0 5f
CBH   bh   0 5f
CBL   bl   0 5f
* wire loads of the top cell's own nets (analog/midrac.spice)
CW_H    h    0 8f
CW_L    l    0 8f
CW_FST  first 0 5f
CW_CKO  clko 0 5f

* loop probe: vz (+ on the network side), iz into the op-amp pin; amplitudes altered per run
VZP outp oap dc 0 ac 1
VZN outn oan dc 0 ac -1
IZP 0 oap dc 0 ac 0
IZN 0 oan dc 0 ac 0

* bench-only operating-point paths (R4): X (both phases), CMC (both phases), the comparators'
* top plates (phase 1 only; in phase 2 they are reset to VLO). X and CMC are set by the loops
* that set them in the transient, closed here at DC only: X = its transient level plus half the
* output's departure from its transient level (a unity DC loop on the differential output),
* CMC = its transient level plus the output common mode's departure (the CMFB's own sense).
* Absolute levels would leave the outputs at the op-amp's open-loop DC gain times the transient's
* microvolts of residual error at X (~0.2 V at ff_cold).
VRXP rxp 0 {vpx}
EXP pxp rxp outp outn 0.5
LPXP pxp pxp1 {lpin}
RPXP pxp1 xana.xcore.xp {rpin}
VRXN rxn 0 {vpx}
EXN pxn rxn outp outn -0.5
LPXN pxn pxn1 {lpin}
RPXN pxn1 xana.xcore.xn {rpin}
VRCM rcm 0 {vpc}
ECM1 pcm0 rcm outp 0 0.5
ECM2 pcm pcm0 outn 0 0.5
LPCM pcm pcm1 {lpin}
RPCM pcm1 xana.xcore.cmc {rpin}
VPHP php 0 {vpg}
LPHP php php1 {lpin}
RPHP php1 xana.xsub.xch_gp {rpinc}
VPHN phn 0 {vpg}
LPHN phn phn1 {lpin}
RPHN phn1 xana.xsub.xch_gn {rpinc}
VPLP plp 0 {vpg}
LPLP plp plp1 {lpin}
RPLP plp1 xana.xsub.xcl_gp {rpinc}
VPLN pln 0 {vpg}
LPLN pln pln1 {lpin}
RPLN pln1 xana.xsub.xcl_gn {rpinc}

* transient start: floating nodes preset near their cycling levels (released at t = 0); the
* FIRST_L latch (holding when CLK is high at the AC operating point of phase 1) starts low
.ic v(xana.xcore.xp)=0.4 v(xana.xcore.xn)=0.4 v(outp)=0.8 v(outn)=0.8 v(xana.xcore.cmc)=0.78
.nodeset v(xana.xclk.ls)=0

*==== Measures ==============================================================================
* (in the control block: loop gains combine four AC runs per phase)
* Tv = -v(y)/v(x), Ti = i_d/i_l with i_l into the network and i_d = iz - i_l into the pin,
* T = (Tv Ti - 1)/(Tv + Ti + 2); DM as P minus N, CM as P plus N. pm_phi2_deg and pm_phi1_deg are
* the lower of DM and CM. No margin prints for a phase whose transient drifts by 1 mV or more over its
* last 50 ns, whose held state is not the one meant, or whose AC operating point is more than 10 mV
* off the settled transient.
.csparam tstop={tstop}
.csparam vdd_h={vdd}

*==== Probe =================================================================================
* nodes inside the core at the core's own level, which the extracted netlist keeps
.save v(xana.xcore.xp) v(xana.xcore.xn) v(xana.xcore.cmc) v(outp) v(outn) v(xana.bp) v(xana.bn) v(oap) v(oan) i(vzp) i(vzn) v(vdd) v(xana.p1i)
+ v(xana.xsub.xch_gp) v(xana.xsub.xch_gn) v(xana.xsub.xcl_gp) v(xana.xsub.xcl_gn) v(h) v(l) v(xana.vcmi) v(xana.vcmb)

*==== control ===============================================================================
.control
set num_threads=1
set inner_nets = ( xana.xcore.xp xana.xcore.xn xana.xcore.cmc xana.xsub.xch_gp xana.xsub.xch_gn xana.xsub.xcl_gp xana.xsub.xcl_gn xana.xclk.ls )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
* ------------------------------------------------------------------------------------------
* phase 2 then phase 1: one pass each
let m = 1e6
let tdrift = tstop - 50e-9
set ph = 2
while $ph gt 0
  set okph = 1
  if $ph eq 1
    alterparam h1=1
    alterparam clk0=0
    alterparam fn0=0
    alterparam rpin=1e15
    alterparam rpinc=1e15
    alterparam lpin=1n
    reset
  end
  * ---- settled transient at this corner
  * step at most 0.2 ns: margins within 0.02 deg and output CM within 0.2 mV of a 0.1 ns step
  tran 0.1n $&tstop 0 0.2n
  set tp = $curplot
  let nt = length(time) - 1
  let t_xp = v(xana.xcore.xp)[nt]
  let t_xn = v(xana.xcore.xn)[nt]
  let t_cmc = v(xana.xcore.cmc)[nt]
  let t_outp = v(outp)[nt]
  let t_outn = v(outn)[nt]
  let t_bp = v(xana.bp)[nt]
  let t_bn = v(xana.bn)[nt]
  let t_hp = v(xana.xsub.xch_gp)[nt]
  let t_hn = v(xana.xsub.xch_gn)[nt]
  let t_lp = v(xana.xsub.xcl_gp)[nt]
  let t_ln = v(xana.xsub.xcl_gn)[nt]
  * settledness: output change over the last 50 ns of the hold
  let t_dp = -1
  let t_dn = -1
  meas tran t_dp find v(outp) at=$&tdrift > /dev/null
  meas tran t_dn find v(outn) at=$&tdrift > /dev/null
  let drift_mv = 1e3*max(abs(t_dp - t_outp), abs(t_dn - t_outn))
  let t_ocm = (t_outp + t_outn)/2
  let t_od = t_outp - t_outn
  let out_cm_mv = 1e3*t_ocm
  let out_dm_mv = 1e3*t_od
  * ---- the AC operating point: pins on, CLK and FIRST at their held levels
  alterparam rpin=1
  alterparam lpin=1e13
  if $ph eq 1
    alterparam rpinc=1
    alterparam clk0=$&vdd_h
    alterparam fn0=$&vdd_h
  end
  reset
  alter vrxp dc = {$tp}.t_xp - {$tp}.t_od/2
  alter vrxn dc = {$tp}.t_xn + {$tp}.t_od/2
  alter vrcm dc = {$tp}.t_cmc - {$tp}.t_ocm
  alter vphp dc = {$tp}.t_hp
  alter vphn dc = {$tp}.t_hn
  alter vplp dc = {$tp}.t_lp
  alter vpln dc = {$tp}.t_ln
  op
  set pop = $curplot
  let dop = abs(v(xana.xcore.xp) - {$tp}.t_xp)
  let dop = max(dop, abs(v(xana.xcore.xn) - {$tp}.t_xn))
  let dop = max(dop, abs(v(xana.xcore.cmc) - {$tp}.t_cmc))
  let dop_float_uv = 1e6*dop
  let dop = max(dop, abs(v(outp) - {$tp}.t_outp))
  let dop = max(dop, abs(v(outn) - {$tp}.t_outn))
  let dop = max(dop, abs(v(xana.bp) - {$tp}.t_bp))
  let dop = max(dop, abs(v(xana.bn) - {$tp}.t_bn))
  if $ph eq 1
    let dop = max(dop, abs(v(xana.xsub.xch_gp) - {$tp}.t_hp))
    let dop = max(dop, abs(v(xana.xsub.xch_gn) - {$tp}.t_hn))
    let dop = max(dop, abs(v(xana.xsub.xcl_gp) - {$tp}.t_lp))
    let dop = max(dop, abs(v(xana.xsub.xcl_gn) - {$tp}.t_ln))
  end
  let dop_mv = 1e3*dop
  let drift_now_mv = {$tp}.drift_mv
  if $ph eq 2
    let op_vs_tran_phi2_mv = dop_mv
    let out_cm_phi2_mv = {$tp}.out_cm_mv
    let out_dm_phi2_mv = {$tp}.out_dm_mv
    let drift_phi2_mv = {$tp}.drift_mv
    let op_vs_tran_x_cmc_phi2_uv = dop_float_uv
    print op_vs_tran_phi2_mv op_vs_tran_x_cmc_phi2_uv out_cm_phi2_mv out_dm_phi2_mv drift_phi2_mv
  else
    let op_vs_tran_phi1_mv = dop_mv
    let out_cm_phi1_mv = {$tp}.out_cm_mv
    let out_dm_phi1_mv = {$tp}.out_dm_mv
    let drift_phi1_mv = {$tp}.drift_mv
    let op_vs_tran_x_cmc_phi1_uv = dop_float_uv
    print op_vs_tran_phi1_mv op_vs_tran_x_cmc_phi1_uv out_cm_phi1_mv out_dm_phi1_mv drift_phi1_mv
  end
  * the held state must be the one meant: P1I high only in phase 1, both decisions low
  if v(h) + v(l) gt 0.5*vdd_h
    echo stability: a decision is high at the phase-$ph AC operating point
    set okph = 0
  end
  if abs(v(xana.p1i) - (2 - $ph)*vdd_h) gt 0.5*vdd_h
    echo stability: P1I is not in its held state at the phase-$ph AC operating point
    set okph = 0
  end
  if dop_mv gt 10
    echo stability: phase-$ph AC operating point differs from the settled transient by more than 10 mV
    set okph = 0
  end
  if drift_now_mv gt 1
    echo stability: phase-$ph transient not settled (outputs move more than 1 mV in the last 50 ns)
    set okph = 0
  end
  * ---- four AC runs: DM voltage, DM current, CM voltage, CM current injection
  ac dec 20 10 10g
  set pdv = $curplot
  alter vzp acmag = 0
  alter vzn acmag = 0
  alter izp acmag = 1
  alter izn acmag = -1
  ac dec 20 10 10g
  set pdi = $curplot
  alter vzp acmag = 1
  alter vzn acmag = 1
  alter izp acmag = 0
  alter izn acmag = 0
  ac dec 20 10 10g
  set pcv = $curplot
  alter vzp acmag = 0
  alter vzn acmag = 0
  alter izp acmag = 1
  alter izn acmag = 1
  ac dec 20 10 10g
  * loop gains (in the last AC plot)
  let tv = -({$pdv}.v(oap) - {$pdv}.v(oan))/({$pdv}.v(outp) - {$pdv}.v(outn))
  let il = -({$pdi}.i(vzp) - {$pdi}.i(vzn))
  let ti = (2 - il)/il
  let tdm = (tv*ti - 1)/(tv + ti + 2)
  let tv = -({$pcv}.v(oap) + {$pcv}.v(oan))/({$pcv}.v(outp) + {$pcv}.v(outn))
  let il = -(i(vzp) + i(vzn))
  let ti = (2 - il)/il
  let tcm = (tv*ti - 1)/(tv + ti + 2)
  let adm = -({$pdv}.v(oap) - {$pdv}.v(oan))/({$pdv}.v(xana.xcore.xp) - {$pdv}.v(xana.xcore.xn))
  let tdm_db = db(tdm)
  let tcm_db = db(tcm)
  let tdm_ph = 180/pi*cph(tdm)
  let tcm_ph = 180/pi*cph(tcm)
  let adm_db = db(adm)
  * keep the loop gains for the datasheet's plot (docs/plots.py)
  set wr_singlescale
  set wr_vecnames
  if $ph eq 2
    wrdata loop_gain_phi2.dat tdm_db tdm_ph tcm_db tcm_ph
  else
    wrdata loop_gain_phi1.dat tdm_db tdm_ph tcm_db tcm_ph
  end
  * each measure starts from a value that marks it as failed
  let ugf_dm = -1
  let ugf_cm = -1
  let ph_dm = 1e9
  let ph_cm = 1e9
  let a0 = -1e9
  meas ac ugf_dm when tdm_db=0 > /dev/null
  meas ac ugf_cm when tcm_db=0 > /dev/null
  meas ac a0 find adm_db at=1k > /dev/null
  if ugf_dm gt 0
    meas ac ph_dm find tdm_ph at=$&ugf_dm > /dev/null
  end
  if ugf_cm gt 0
    meas ac ph_cm find tcm_ph at=$&ugf_cm > /dev/null
  end
  if (ugf_dm le 0) | (ugf_cm le 0) | (ph_dm gt 1e8) | (ph_cm gt 1e8) | (a0 lt -1e8)
    echo stability: a loop-gain measure failed in phase $ph
    set okph = 0
  end
  let pm_dm = 180 + ph_dm
  let pm_cm = 180 + ph_cm
  let ugf_dm_mhz = ugf_dm/1e6
  let ugf_cm_mhz = ugf_cm/1e6
  let a0_db = a0
  if $ph eq 2
    let pm_phi2_dm_deg = pm_dm
    let pm_phi2_cm_deg = pm_cm
    let ugf_phi2_dm_mhz = ugf_dm_mhz
    let ugf_phi2_cm_mhz = ugf_cm_mhz
    let pm_phi2_deg = min(pm_dm, pm_cm)
    if $okph eq 1
      print a0_db ugf_phi2_dm_mhz ugf_phi2_cm_mhz pm_phi2_dm_deg pm_phi2_cm_deg
      print pm_phi2_deg
    else
      echo stability: no phase-2 margin printed
    end
  else
    let a0_phi1_db = a0
    let pm_phi1_dm_deg = pm_dm
    let pm_phi1_cm_deg = pm_cm
    let ugf_phi1_dm_mhz = ugf_dm_mhz
    let ugf_phi1_cm_mhz = ugf_cm_mhz
    let pm_phi1_deg = min(pm_dm, pm_cm)
    if $okph eq 1
      print a0_phi1_db ugf_phi1_dm_mhz ugf_phi1_cm_mhz pm_phi1_dm_deg pm_phi1_cm_deg
      print pm_phi1_deg
    else
      echo stability: no phase-1 margin printed
    end
  end
  if $ph eq 2
    set ph = 1
  else
    set ph = 0
  end
end
.endc
.end

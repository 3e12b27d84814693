midrac_subadc: comparator thresholds, strobe to select at 1 mV overdrive, kickback on the sample bus
* The sub-ADC with ideal PWL phases (0.2 ns edges; strobe P1C falls 25.5 ns into each 50 ns cycle,
* P1E would fall lead = 3.0 ns later, P1 0.4 ns after P1E, P2 rises gap = 0.5 ns after P1).
* The bus BP/BN is driven as in phase 1: an ideal source through 1 kohm (a TG) into 820 fF a side
* (C1 + C2 with their tops at VCMI, plus the bus wire). VREFP/VREFN through 50 ohm, IBH/IBL 10 uA each,
* supply {vdd} through 1 ohm. Select lines loaded as by the MDAC's reference switch gates.
* 1) Thresholds: bisection on a DC differential input, 12 steps of one cycle each (0.05 mV), for H in
*    [0.1, 0.3] V and for L in [-0.3, -0.1] V; threshold_err_mv = worst |vth - (+-200 mV)|.
* 2) Eight cycles: each comparator is taken 50 mV to one side, then to 1 mV past its threshold the other
*    way (H rise, H fall, L fall, L rise). strobe_to_q_ns: P1C's fall to the later of the output and its
*    complement crossing VDD/2 (worst of the four); sel_gate_ns: delay of the select gate (its P2S input
*    to the select line, measured on the same gate as phase 2 opens); strobe_to_select_ns = the sum, the
*    time from the strobe to the select line moving were P2 already high (limit: lead + gap - 0.5 ns =
*    3.0 ns). sel_fall_lag_ns: P2's fall to the earliest select line's fall (the selects must open after
*    the MDAC's TP->X switch, which is on P2).
* 3) kickback_mv: worst deviation of BP, BN or BP-BN within 3 ns after the strobe, against the value just
*    before it; kick_settle_mv: the same at P1E's fall (strobe + lead).

*------------------------------------------------------------------ Include
* midrac_comp is supplied by the configuration's cell list; the level above it is included here
.include $ROOT/analog/midrac_subadc.spice

*------------------------------------------------------------------ Options
.options reltol=1e-4 method=gear

*------------------------------------------------------------------ Parameters
.param e=0.1n per=50n
.param rbus=1k cbus=820f

*------------------------------------------------------------------ Force
VSUP vdds 0 {vdd}
RSUP vdds vdd 1
* phases: P2 falls at 4.5 ns, P1 and P1C rise at 5.5 ns, P1C falls at 25.5 ns (strobe),
* P1 falls at 28.9 ns (P1E at 28.5 ns), P2 rises at 29.4 ns; period 50 ns
VP2   p2   0 pulse({vdd} 0 {4.5n-e} {2*e} {2*e} 24.7n {per})
VP2B  p2b  0 pulse(0 {vdd} {4.5n-e} {2*e} {2*e} 24.7n {per})
VP1   p1   0 pulse(0 {vdd} {5.5n-e} {2*e} {2*e} 23.2n {per})
VP1B  p1b  0 pulse({vdd} 0 {5.5n-e} {2*e} {2*e} 23.2n {per})
VP1C  p1c  0 pulse(0 {vdd} {5.5n-e} {2*e} {2*e} 19.8n {per})
VP1CB p1cb 0 pulse({vdd} 0 {5.5n-e} {2*e} {2*e} 19.8n {per})
* references and bias currents
VRP vrps 0 1.2
RRP vrps vrp 50
VRN vrns 0 0.4
RRN vrns vrn 50
IBH 0 ibh 10u
CBH ibh 0 1p
IBL 0 ibl 10u
CBL ibl 0 1p
* differential input: DC (sel = 1, bisection) or the eight-cycle pattern (sel = 0):
* vin = pa*vthh + (1-pa)*vthl + pc, stepping 35 ns into each cycle with 1 ns edges
VSEL  sel  0 dc 1
VDCIN vdc  0 dc 0.2
VTHH  nth  0 dc 0.2
VTHL  ntl  0 dc -0.2
VPA   pa   0 pwl(0 1 185n 1 186n 0)
VPC   pc   0 pwl(0 -50m 35n -50m 36n 1m 85n 1m 86n 50m 135n 50m 136n -1m 185n -1m 186n 50m
+ 235n 50m 236n -1m 285n -1m 286n -50m 335n -50m 336n 1m)
BVD   vd   0 v = v(sel)*v(vdc) + (1-v(sel))*(v(pa)*v(nth) + (1-v(pa))*v(ntl) + v(pc))
BVP   vps  0 v = 0.8 + v(vd)/2
BVN   vns  0 v = 0.8 - v(vd)/2
RBP   vps  bp {rbus}
RBN   vns  bn {rbus}
CBP   bp   0 {cbus}
CBN   bn   0 {cbus}
* loads: MDAC reference switch gates (VREFN nfet W 3 ~6 fF, VREFP lvt pfet W 8 ~28 fF) + wire; logic input
CSH  sh   0 10f
CSHB shb  0 35f
CSNH snh  0 10f
CSNHB snhb 0 35f
CSL  sl   0 10f
CSLB slb  0 35f
CSNL snl  0 10f
CSNLB snlb 0 35f
CH   h    0 10f
CL   l    0 10f

*------------------------------------------------------------------ DUT
XDUT bp bn vrp vrn ibh ibl p1 p1b p1c p1cb p2 p2b h l sh shb snh snhb sl slb snl snlb vdd 0 midrac_subadc

*------------------------------------------------------------------ Measures
* (in the control block: bisection on the last sample of each run; crossings and windows on the
* eight-cycle run, linearized to 5 ps)

*------------------------------------------------------------------ Probe
.save v(vdd) v(h) v(l) v(xdut.hb) v(xdut.lb) v(sh) v(snh) v(sl) v(snl) v(xdut.p2s) v(bp) v(bn) i(vsup)

*------------------------------------------------------------------ control
.control
set num_threads=1
* ---- 1) thresholds by bisection, one cycle a step, decision read in the next phase 2 (40 ns)
set lo = 0.1
set hi = 0.3
repeat 12
  let mid = ($lo + $hi)/2
  alter vdcin dc = $&mid
  tran 10p 40n
  let dec = v(h)[length(v(h))-1] - v(vdd)[0]/2
  if dec > 0
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let vth_h = ($lo + $hi)/2
set vthh = "$&vth_h"
set lo = -0.3
set hi = -0.1
repeat 12
  let mid = ($lo + $hi)/2
  alter vdcin dc = $&mid
  tran 10p 40n
  let dec = v(l)[length(v(l))-1] - v(vdd)[0]/2
  if dec > 0
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let vth_l = ($lo + $hi)/2
set vthl = "$&vth_l"

* ---- 2) eight cycles around the thresholds found
alter vthh dc = $vthh
alter vthl dc = $vthl
alter vsel dc = 0
tran 5p 410n 0 20p
linearize
let isup = -mean(i(vsup))
let dt = 5p
let vh = v(vdd)[0]/2
let tq_max = 0
let tg_max = 0
let lagf_min = 1
let kick = 0
let kset = 0
let k = 1
while k <= 8
  let ts = (k - 1)*50n + 25.5n
  let i0 = floor(ts/dt + 0.5)
  * kickback: deviation of BP, BN and BP-BN from the value 0.1 ns before the strobe
  let ib = i0 - 20
  let iw = i0 + 600
  let dbp = abs(v(bp)[i0,iw] - v(bp)[ib])
  let dbn = abs(v(bn)[i0,iw] - v(bn)[ib])
  let ddf = abs(v(bp)[i0,iw] - v(bn)[i0,iw] - (v(bp)[ib] - v(bn)[ib]))
  let kk = vecmax(dbp)
  if vecmax(dbn) > kk
    let kk = vecmax(dbn)
  end
  if vecmax(ddf) > kk
    let kk = vecmax(ddf)
  end
  if kk > kick
    let kick = kk
  end
  let sp = abs(v(bp)[iw] - v(bp)[ib])
  let sn = abs(v(bn)[iw] - v(bn)[ib])
  let sd = abs(v(bp)[iw] - v(bn)[iw] - (v(bp)[ib] - v(bn)[ib]))
  let ss = sp
  if sn > ss
    let ss = sn
  end
  if sd > ss
    let ss = sd
  end
  if ss > kset
    let kset = ss
  end
  * even cycles: the decision flips at 1 mV overdrive
  if k = 2 | k = 4 | k = 6 | k = 8
    if k < 5
      let qa = v(h)
      let qb = v(xdut.hb)
      let sa = v(sh)
      let sb = v(snh)
    else
      let qa = v(l)
      let qb = v(xdut.lb)
      let sa = v(sl)
      let sb = v(snl)
    end
    * the later of the two outputs crossing VDD/2 after the strobe
    let j = i0
    while ((qa[j] - vh)*(qa[i0] - vh) > 0) & (j < i0 + 1400)
      let j = j + 1
    end
    let ja = j
    let j = i0
    while ((qb[j] - vh)*(qb[i0] - vh) > 0) & (j < i0 + 1400)
      let j = j + 1
    end
    if j > ja
      let ja = j
    end
    let tq = (ja - i0)*dt
    if tq > tq_max
      let tq_max = tq
    end
    * select gate: P2S rising to the rising select line, in this cycle's phase 2 (P2 rises at 29.4 ns)
    let ip = floor(((k - 1)*50n + 29.4n)/dt + 0.5)
    let j = ip
    while (v(xdut.p2s)[j] < vh) & (j < ip + 400)
      let j = j + 1
    end
    let jp = j
    let j = ip
    while (sa[j] < vh) & (sb[j] < vh) & (j < ip + 400)
      let j = j + 1
    end
    let tg = (j - jp)*dt
    if tg > tg_max
      let tg_max = tg
    end
    * selects opening: P2 falls at 54.5 ns of the cycle; earliest select line below VDD/2
    let ifl = floor(((k - 1)*50n + 54.5n)/dt + 0.5)
    let j = ifl
    while (sa[j] > vh | sb[j] > vh) & (j < ifl + 400)
      let j = j + 1
    end
    let lagf = (j - ifl)*dt
    if lagf < lagf_min
      let lagf_min = lagf
    end
  end
  let k = k + 1
end
let vth_h_mv = vth_h*1000
let vth_l_mv = vth_l*1000
let threshold_err_mv = abs(vth_h_mv - 200)
if abs(vth_l_mv + 200) > threshold_err_mv
  let threshold_err_mv = abs(vth_l_mv + 200)
end
let strobe_to_q_ns = tq_max*1e9
let sel_gate_ns = tg_max*1e9
let strobe_to_select_ns = strobe_to_q_ns + sel_gate_ns
let sel_fall_lag_ns = lagf_min*1e9
let kickback_mv = kick*1000
let kick_settle_mv = kset*1000
let supply_ua = isup*1e6
print vth_h_mv vth_l_mv threshold_err_mv strobe_to_q_ns sel_gate_ns strobe_to_select_ns sel_fall_lag_ns kickback_mv kick_settle_mv supply_ua
.endc
.end

* Comparator thresholds and timing

*------------------------------------------------------------------ Include
* midrac_comp, midrac_dacsel, the clock generator's gate cells and the kit buf_2 come from the
* configuration's cell list; the levels above them are included here

*------------------------------------------------------------------ Options
* default reltol (1e-3): against 1e-4 the thresholds moved by one bisection step at most
* (0.049 mV: threshold_err_mv 0.17 against 0.219 at ff_cold), r7_margin_ns by 0.01 ns and the
* kickback by 0.001 mV (tt, ss_cold, ff_cold), and the runs took a fifth less
.options method=gear

*------------------------------------------------------------------ Parameters
.param vdd=1.8 tclk=50n tdel=5n
* one bisection step: the first cycle's strobe (~tdel + 26 ns), the decision read in its phase 2
.param tstep={tdel+42n}
* eight cycles; the input moves in each phase 2, tdel + 38 ns into the cycle
.param tsw={tdel+38n} tstop={tdel+8*tclk+10n}
* bus as in phase 1: the op-amp output through S1i (~1.1 kohm at ss_cold) into C1 + C2 and the wire
.param rbus=1k cbus=820f
.csparam tclk={tclk}
.csparam tdel={tdel}
.csparam tstep={tstep}
.csparam tstop={tstop}

*------------------------------------------------------------------ Force
VSUP vdds 0 {vdd}
RSUP vdds vdd 1
* clock generator on its own supply, so that supply_ua is the sub-ADC's
VSUPC vddcs 0 {vdd}
RSUPC vddcs vddc 1
VDDL vddl 0 {vdd}
* CLK through 50 ohm, 1 ns edges, low at the operating point (P2 high: comparators reset)
VCLK clks 0 pulse(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
RCLK clks clk 50
* FIRST low (cycles 2-5) from the logic's kit cell
VFS firsts 0 0
XFB firsts 0 0 vddl vddl first sky130_fd_sc_hd__buf_2
* references and bias currents
VRP vrps 0 1.2
RRP vrps vrp 50
CDP vrp 0 10.9p
VRN vrns 0 0.4
RRN vrns vrn 50
CDN vrn 0 10.9p
IBH 0 ibh 10u
CBH ibh 0 1p
IBL 0 ibl 10u
CBL ibl 0 1p
* differential input: DC (sel = 1, bisection) or the eight-cycle pattern (sel = 0):
* vin = pa*vthh + (1-pa)*vthl + pc, moving tsw into each cycle with 1 ns edges
VSEL  sel  0 dc 1
VDCIN vdc  0 dc 0.2
VTHH  nth  0 dc 0.2
VTHL  ntl  0 dc -0.2
VPA   pa   0 pwl(0 1 {tsw+3*tclk} 1 {tsw+3*tclk+1n} 0)
VPC   pc   0 pwl(0 -50m {tsw} -50m {tsw+1n} 1m {tsw+tclk} 1m {tsw+tclk+1n} 50m
+ {tsw+2*tclk} 50m {tsw+2*tclk+1n} -1m {tsw+3*tclk} -1m {tsw+3*tclk+1n} 50m
+ {tsw+4*tclk} 50m {tsw+4*tclk+1n} -1m {tsw+5*tclk} -1m {tsw+5*tclk+1n} -50m
+ {tsw+6*tclk} -50m {tsw+6*tclk+1n} 1m)
BVD   vd   0 v = v(sel)*v(vdc) + (1-v(sel))*(v(pa)*v(nth) + (1-v(pa))*v(ntl) + v(pc))
BVP   vps  0 v = 0.8 + v(vd)/2
BVN   vns  0 v = 0.8 - v(vd)/2
RBP   vps  bp {rbus}
RBN   vns  bn {rbus}
CBP   bp   0 {cbus}
CBN   bn   0 {cbus}
* select-line loads: MDAC reference switch gates (VREFN nfet W 3 ~6 fF, VREFP lvt pfet W 8 ~28 fF) + wire;
* H, L: the logic boundary's kit-cell input and wire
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
* phase lines: the rest of the converter (MDAC, CMFB, op-amp reset and wires), the generator's design
* loads of benches/clkgen_edges.sp; P1C/P1CB carry the comparators only, plus their wire
CLP1   p1   0 250f
CLP1B  p1b  0 250f
CLP2   p2   0 250f
CLP2B  p2b  0 250f
CLP1E  p1e  0 120f
CLP1EB p1eb 0 120f
CLP1C  p1c  0 8f
CLP1CB p1cb 0 8f
CLP3   p3   0 150f
CLP3B  p3b  0 150f
CLP1I  p1i  0 100f
CLP1IB p1ib 0 100f
CLCKO  clko 0 10f

*------------------------------------------------------------------ DUT
XCLK clk first clko p1 p1b p1e p1eb p1c p1cb p2 p2b p3 p3b p1i p1ib vddc 0 midrac_clkgen
XDUT bp bn vrp vrn ibh ibl p1 p1b p1c p1cb p2 p2b h l sh shb snh snhb sl slb snl snlb vdd 0 midrac_subadc

*------------------------------------------------------------------ Measures
* (in the control block: bisection on the last sample of each run; crossings, levels and windows on
* the eight-cycle run, each checked)

*------------------------------------------------------------------ Probe
.save v(vdd) v(clk) v(p1) v(p1e) v(p1c) v(p2) v(h) v(l) v(xdut.hb) v(xdut.lb) v(sh) v(snh) v(sl) v(snl)
+ v(xdut.xsel_p2s) v(bp) v(bn) i(vsup)

*------------------------------------------------------------------ control
.control
set num_threads=1
set inner_nets = ( xdut.hb xdut.lb xdut.xsel_p2s )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
* (plain variables: the vectors of each run go with it)
set nerr = 0
* ---- 1) thresholds by bisection: one cycle a step, the decision read in its phase 2
foreach cmp 1 2
  if $cmp eq 1
    set lo = 0.1
    set hi = 0.3
    set qn = h
  else
    set lo = -0.3
    set hi = -0.1
    set qn = l
  end
  set lo0 = $lo
  set hi0 = $hi
  repeat 12
    let mid = ($lo + $hi)/2
    alter vdcin dc = $&mid
    * limit the step to 50 ps: the thresholds equal those of a 10 ps step (tt, ss_cold, ff_cold)
    tran 50p $&tstep
    let np = length(time)
    let vdl = v(vdd)[np-1]
    let q = v($qn)
    let dec = q[np-1] - vdl/2
    * a decision still between the logic levels at the read is not one
    if abs(dec) lt 0.3*vdl
      echo "comp_timing: $qn undecided at the read, input $&mid V"
      let ne = $nerr + 1
      set nerr = "$&ne"
    end
    if dec gt 0
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
    destroy all
  end
  * a threshold at either end of the bracket was not found
  if ($lo eq $lo0) | ($hi eq $hi0)
    echo "comp_timing: $qn threshold outside [$lo0, $hi0] V"
    let ne = $nerr + 1
    set nerr = "$&ne"
  end
  let vth = ($lo + $hi)/2
  if $cmp eq 1
    set vthh = "$&vth"
  else
    set vthl = "$&vth"
  end
end

* ---- 2) eight cycles around the thresholds found
alter vthh dc = $vthh
alter vthl dc = $vthl
alter vsel dc = 0
tran 5p $&tstop 0 20p
let np = length(time)
let vdl = v(vdd)[np-1]
let vh = vdl/2
let ns = 1e-9
* expected decisions per cycle (cycles 1-4 around +Vref/4, 5-8 around -Vref/4)


compose hexp values 0 1 1 0 0 0 0 0
compose lexp values 1 1 1 1 1 0 0 1
let leads = vector(8)
let gaps = vector(8)
let kicks = vector(8)
let ksets = vector(8)
let tqs = vector(4)
let tgs = vector(4)
let lags = vector(4)
let margins = vector(4)
let nwrong = 0
let k = 1
while k le 8
  let kk = k - 1
  * phase edges of this cycle, from CLK's fall at the pin
  let tck = -1
  meas tran tck when v(clk)=$&vh fall=$&k > /dev/null
  if tck lt 0
    echo "comp_timing: no CLK fall $&k"
    quit 1
  end
  let tdn = tck - 0.2*ns
  let ts = -1
  let te = -1
  let t1 = -1
  let t2 = -1
  meas tran ts when v(p1c)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran te when v(p1e)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran t1 when v(p1)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran t2 when v(p2)=$&vh rise=1 td=$&tdn > /dev/null
  if (ts lt tdn) | (te lt ts) | (t1 lt te) | (t2 lt t1)
    echo "comp_timing: phase edges missing or out of order in cycle $&k"
    quit 1
  end
  let leads[kk] = te - ts
  let gaps[kk] = t2 - t1
  * kickback: BP, BN and BP-BN up to P1E's fall, against their level 1 ns before the strobe.
  * P1C's edge begins ~0.2 ns before its mid-point, and 0.1 ns before it the bus has moved ~1 mV.
  let tb = ts - 1*ns
  meas tran bp0 find v(bp) at=$&tb > /dev/null
  meas tran bn0 find v(bn) at=$&tb > /dev/null
  meas tran bpe find v(bp) at=$&te > /dev/null
  meas tran bne find v(bn) at=$&te > /dev/null
  let win = (time ge tb) * (time le te)
  let dd = vector(3)
  let dd[0] = vecmax(abs(v(bp) - bp0)*win)
  let dd[1] = vecmax(abs(v(bn) - bn0)*win)
  let dd[2] = vecmax(abs(v(bp) - v(bn) - (bp0 - bn0))*win)
  let kicks[kk] = vecmax(dd)
  let dd[0] = abs(bpe - bp0)
  let dd[1] = abs(bne - bn0)
  let dd[2] = abs(bpe - bne - (bp0 - bn0))
  let ksets[kk] = vecmax(dd)
  * decisions and select lines 3 ns into phase 2: H, L and SH = H, SNH = not H, SL = L, SNL = not L
  let tr = t2 + 3*ns
  meas tran lh find v(h) at=$&tr > /dev/null
  meas tran ll find v(l) at=$&tr > /dev/null
  meas tran lsh find v(sh) at=$&tr > /dev/null
  meas tran lsnh find v(snh) at=$&tr > /dev/null
  meas tran lsl find v(sl) at=$&tr > /dev/null
  meas tran lsnl find v(snl) at=$&tr > /dev/null
  let got = vector(6)
  let got[0] = (lh gt vh) eq hexp[kk]
  let got[1] = (ll gt vh) eq lexp[kk]
  let got[2] = (lsh gt vh) eq hexp[kk]
  let got[3] = (lsnh gt vh) eq (1 - hexp[kk])
  let got[4] = (lsl gt vh) eq lexp[kk]
  let got[5] = (lsnl gt vh) eq (1 - lexp[kk])
  if vecmin(got) lt 1
    echo "comp_timing: wrong decision or select in cycle $&k"
    let nwrong = nwrong + 1
  end
  * the flipping cycles: strobe to output, select gate, and the selects' fall after P2's
  if (k eq 2) | (k eq 4) | (k eq 6) | (k eq 8)
    let m = k/2 - 1
    if k lt 5
      set qa = h
      set qb = xdut.hb
    else
      set qa = l
      set qb = xdut.lb
    end
    * the select line that this cycle's decision raises
    if k eq 2
      set sa = sh
    end
    if k eq 4
      set sa = snh
    end
    if k eq 6
      set sa = snl
    end
    if k eq 8
      set sa = sl
    end
    let tqa = -1
    let tqb = -1
    let tp2s = -1
    let tsel = -1
    meas tran tqa when v($qa)=$&vh cross=1 td=$&ts > /dev/null
    meas tran tqb when v($qb)=$&vh cross=1 td=$&ts > /dev/null
    meas tran tp2s when v(xdut.xsel_p2s)=$&vh rise=1 td=$&t1 > /dev/null
    meas tran tsel when v($sa)=$&vh rise=1 td=$&t1 > /dev/null
    * both outputs must have moved before P2 rises (else the decision was late or wrong)
    if (tqa lt ts) | (tqb lt ts) | (tqa gt t2) | (tqb gt t2) | (tp2s lt t1) | (tsel lt tp2s)
      echo "comp_timing: no decision crossing or select edge in cycle $&k"
      quit 1
    end
    let tq = tqa
    if tqb gt tq
      let tq = tqb
    end
    let tqs[m] = tq - ts
    let tgs[m] = tsel - tp2s
    let margins[m] = leads[kk] + gaps[kk] - 0.5*ns - tqs[m] - tgs[m]
    * selects open after P2 falls (next CLK rise)
    let tp2f = -1
    let tsf = -1
    meas tran tp2f when v(p2)=$&vh fall=1 td=$&t2 > /dev/null
    let tdf = tp2f - 0.3*ns
    meas tran tsf when v($sa)=$&vh fall=1 td=$&tdf > /dev/null
    if (tp2f lt t2) | (tsf lt tdf)
      echo "comp_timing: no P2 fall or select fall after cycle $&k"
      quit 1
    end
    let lags[m] = tsf - tp2f
  end
  let k = k + 1
end
meas tran isup avg i(vsup) from=$&tdel to=$&tstop > /dev/null
if $nerr gt 0
  echo "comp_timing: $nerr bisection steps undecided or thresholds out of range"
  quit 1
end
let vth_h_mv = $vthh*1000
let vth_l_mv = $vthl*1000
let threshold_err_mv = abs(vth_h_mv - 200)
if abs(vth_l_mv + 200) gt threshold_err_mv
  let threshold_err_mv = abs(vth_l_mv + 200)
end
let wrong_decisions = nwrong
let lead_ns = vecmin(leads)/ns
let gap_ns = vecmin(gaps)/ns
let strobe_to_q_ns = vecmax(tqs)/ns
* gate delay from P2S, the NAND's bottom input: an upper bound on the delay from the decision
let sel_gate_ns = vecmax(tgs)/ns
let strobe_to_select_ns = vecmax(tqs + tgs)/ns
* margin of lead and gap over strobe to select, less 0.5 ns: must be >= 0
let r7_margin_ns = vecmin(margins)/ns
let sel_fall_lag_ns = vecmin(lags)/ns
let kickback_mv = vecmax(kicks)*1000
let kick_settle_mv = vecmax(ksets)*1000
let supply_ua = -isup*1e6
print vth_h_mv vth_l_mv threshold_err_mv wrong_decisions
print lead_ns gap_ns strobe_to_q_ns sel_gate_ns strobe_to_select_ns r7_margin_ns sel_fall_lag_ns
print kickback_mv kick_settle_mv supply_ua
.endc
.end

* Drawn sub-ADC thresholds and strobe to select

*==== Include ===============================================================================
* (signoff supplies midrac_subadc, extracted from its layout, and the models)

*==== Options ===============================================================================
.options method=gear

*==== Parameters ============================================================================
* one cycle from the reset state: P2 high at the operating point, then phase 1 with the strobe
* 4.4 ns before P1 falls (P1C leads P1E by 4 ns, P1E leads P1 by 0.4 ns), then phase 2, where
* the decisions and selects are read 3 ns in; gaps of 0.8 ns between the phases' edges
.param vdd=1.8 tclk=50n tdel=5n tedge=0.2n tgap=0.8n tp1=23n tlead=4.4n
.param t1r={tdel+tedge+tgap} t2r={t1r+tp1+2*tedge+tgap} tread={t2r+tedge+3n}
.csparam tread={tread}
.csparam t2r={t2r}

*==== Force =================================================================================
* supply through 1 ohm; references through 50 ohm with the analog part's 10.9 pF decoupling
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VRP vrefp_src 0 1.2
RRP vrefp_src vrefp 50
CRP vrefp 0 10.9p
VRN vrefn_src 0 0.4
RRN vrefn_src vrefn 50
CRN vrefn 0 10.9p

* comparator bias: 10 uA into each pin from a current source with 10 Mohm // 1 pF
IIBH 0 ibh 10u
RIBH ibh 0 10meg
CIBH ibh 0 1p
IIBL 0 ibl 10u
RIBL ibl 0 10meg
CIBL ibl 0 1p

* phases and complements, 0.2 ns edges
VP2   p2   0 pulse({vdd} 0 {tdel} {tedge} {tedge} {tp1+2*tedge+2*tgap} {tclk})
VP2B  p2b  0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tp1+2*tedge+2*tgap} {tclk})
VP1   p1   0 pulse(0 {vdd} {t1r} {tedge} {tedge} {tp1} {tclk})
VP1B  p1b  0 pulse({vdd} 0 {t1r} {tedge} {tedge} {tp1} {tclk})
VP1C  p1c  0 pulse(0 {vdd} {t1r} {tedge} {tedge} {tp1-tlead} {tclk})
VP1CB p1cb 0 pulse({vdd} 0 {t1r} {tedge} {tedge} {tp1-tlead} {tclk})

* differential input vdin at CM 0.8 V, each side through 50 ohm onto the sample bus (C1 + C2
* and its wire, 820 fF)
VDIN vdin 0 dc 0.2
VCM cm 0 0.8
EVP vinp_src cm vdin 0 0.5
EVN vinn_src cm vdin 0 -0.5
RVP vinp_src bp 50
RVN vinn_src bn 50
CBP bp 0 820f
CBN bn 0 820f

* loads: the MDAC's reference switch gates on the selects (VREFP lvt pfets ~28 fF on the ..B
* lines, VREFN nfets ~6 fF on the true lines) and their wires; H, L at the logic boundary
CSH   sh   0 10f
CSHB  shb  0 35f
CSNH  snh  0 10f
CSNHB snhb 0 35f
CSL   sl   0 10f
CSLB  slb  0 35f
CSNL  snl  0 10f
CSNLB snlb 0 35f
CH    h    0 10f
CL    l    0 10f

*==== DUT ===================================================================================
XDUT bp bn vrefp vrefn ibh ibl p1 p1b p1c p1cb p2 p2b h l sh shb snh snhb sl slb snl snlb
+ vdd 0 midrac_subadc

*==== Measures ==============================================================================
* (in the control block: the decision at the read of each bisection step; on the runs at 1 mV
* overdrive, the strobe's fall, both outputs' crossings, the delayed P2 and the select's rise)

*==== Probe =================================================================================
* inner nets by their flat names: XCH's and XCL's complements and the delayed P2
.save v(vdd) v(p1c) v(p2) v(h) v(l) v(xdut.hb) v(xdut.lb) v(xdut.xsel_p2s)
+ v(sh) v(snh) v(sl) v(snl)

*==== control ===============================================================================
.control
set num_threads=1
set inner_nets = ( xdut.xsel_p2s xdut.hb xdut.lb )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
set nerr = 0

* ---- thresholds by bisection, one cycle a step: H about +Vref/4, L about -Vref/4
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
    alter vdin dc = $&mid
    tran 20p $&tread
    let np = length(time)
    let vdl = v(vdd)[np-1]
    let q = v($qn)
    let dec = q[np-1] - vdl/2
    * a decision between the logic levels at the read is none
    if abs(dec) lt 0.3*vdl
      echo "subadc_threshold: $qn undecided at the read, input $&mid V"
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
    echo "subadc_threshold: $qn threshold outside [$lo0, $hi0] V"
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
if $nerr gt 0
  echo "subadc_threshold: $nerr bisection steps undecided or thresholds out of range"
  quit 1
end

* ---- strobe to select at 1 mV overdrive above each threshold: H, then L, flips from reset
let tqs = vector(2)
let tgs = vector(2)
let nwrong = 0
foreach cmp 1 2
  if $cmp eq 1
    let vin = $vthh + 1m
    set qa = h
    set qb = xdut.hb
    set sa = sh
  else
    let vin = $vthl + 1m
    set qa = l
    set qb = xdut.lb
    set sa = sl
  end
  alter vdin dc = $&vin
  tran 5p $&tread 0 10p

  let np = length(time)
  let vh = v(vdd)[np-1]/2
  let ts = -1
  let tqa = -1
  let tqb = -1
  let tp2 = -1
  let tp2s = -1
  let tsel = -1
  meas tran ts when v(p1c)=$&vh fall=1 > /dev/null
  meas tran tqa when v($qa)=$&vh cross=1 td=$&ts > /dev/null
  meas tran tqb when v($qb)=$&vh cross=1 td=$&ts > /dev/null
  meas tran tp2 when v(p2)=$&vh rise=1 td=$&ts > /dev/null
  meas tran tp2s when v(xdut.xsel_p2s)=$&vh rise=1 td=$&ts > /dev/null
  meas tran tsel when v($sa)=$&vh rise=1 td=$&ts > /dev/null
  * both outputs must move between the strobe and phase 2, the select after the delayed P2
  if (ts lt 0) | (tqa lt ts) | (tqb lt ts) | (tqa gt tp2) | (tqb gt tp2) | (tp2s lt tp2) | (tsel lt tp2s)
    echo "subadc_threshold: no decision before phase 2 or no select edge for $qa"
    quit 1
  end
  let k = $cmp - 1
  let tqs[k] = tqa
  if tqb gt tqa
    let tqs[k] = tqb
  end
  let tqs[k] = tqs[k] - ts
  let tgs[k] = tsel - tp2s

  * selects at the read: H = 1 (then L = 1) in the first run, H = 0 and L = 1 in the second
  let got = vector(4)
  let got[0] = v(sh)[np-1] gt vh
  let got[1] = v(snh)[np-1] gt vh
  let got[2] = v(sl)[np-1] gt vh
  let got[3] = v(snl)[np-1] gt vh
  let want = vector(4)
  let want[0] = 2 - $cmp
  let want[1] = $cmp - 1
  let want[2] = 1
  let want[3] = 0
  let miss = abs(got - want)
  let nwrong = nwrong + miss[0] + miss[1] + miss[2] + miss[3]
  destroy all
end

let vth_h_mv = $vthh*1000
let vth_l_mv = $vthl*1000
let threshold_err_mv = abs(vth_h_mv - 200)
if abs(vth_l_mv + 200) gt threshold_err_mv
  let threshold_err_mv = abs(vth_l_mv + 200)
end
let wrong_selects = nwrong
let strobe_to_q_ns = vecmax(tqs)*1e9
* gate delay from the delayed P2, the NAND's lower input: it bounds the delay from the decision
let sel_gate_ns = vecmax(tgs)*1e9
let strobe_to_select_ns = vecmax(tqs + tgs)*1e9
print vth_h_mv vth_l_mv threshold_err_mv wrong_selects
print strobe_to_q_ns sel_gate_ns strobe_to_select_ns
.endc
.end

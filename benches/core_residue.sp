* Drawn core residue

*==== Include ===============================================================================
* (signoff supplies midrac_core, extracted from its layout, and the models); the bias cell is
* not drawn, so its schematic feeds the core here
.include $ROOT/analog/midrac_bias.spice

*==== Options ===============================================================================
.option method=gear klu

*==== Parameters ============================================================================
* every period is a cycle 1: P1 = P3 samples the input, P2 amplifies; ten warm-up periods at
* mid-scale (the CMFB settles from the operating point), then one input a period
.param vdd=1.8 tclk=50n tdel=5n tedge=0.2n
* phase 1 high for 23 ns; P1E falls 0.4 ns before P1; P2 rises 0.8 ns after P1 ends and ends
* 0.8 ns before the next phase 1 (the clock generator's order and gaps)
.param tp1=23n tp1e=22.6n tp2d={tp1+2*tedge+0.8n} tp2={tclk-tp1-4*tedge-1.6n}
.param nwarm=10 nconv=7
.param tstop={tdel+(nwarm+nconv)*tclk}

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
IIREF 0 iref 10u
RIREF iref 0 10meg
CIREF iref 0 2p

* phases and complements, 0.2 ns edges
VP1   p1   0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tp1} {tclk})
VP1B  p1b  0 pulse({vdd} 0 {tdel} {tedge} {tedge} {tp1} {tclk})
VP1E  p1e  0 pulse(0 {vdd} {tdel} {tedge} {tedge} {tp1e} {tclk})
VP1EB p1eb 0 pulse({vdd} 0 {tdel} {tedge} {tedge} {tp1e} {tclk})
VP2   p2   0 pulse(0 {vdd} {tdel+tp2d} {tedge} {tedge} {tp2} {tclk})
VP2B  p2b  0 pulse({vdd} 0 {tdel+tp2d} {tedge} {tedge} {tp2} {tclk})
VP1I  p1i  0 0
VP1IB p1ib 0 {vdd}

* decisions for each period (1 = high), changed in mid phase 1; D = H + L - 1
* inputs: mid-scale warm-up, +FS, -FS, +Vref/4 +1 mV, +Vref/4 -1 mV, 0, -Vref/4 +1 mV, -Vref/4 -1 mV
.param tk={tdel+10n}
VH hdec 0 pwl(0 0 {tk+(nwarm+0)*tclk} 0 {tk+(nwarm+0)*tclk+tedge} 1 {tk+(nwarm+1)*tclk} 1
+ {tk+(nwarm+1)*tclk+tedge} 0 {tk+(nwarm+2)*tclk} 0 {tk+(nwarm+2)*tclk+tedge} 1 {tk+(nwarm+3)*tclk} 1
+ {tk+(nwarm+3)*tclk+tedge} 0)
VL ldec 0 pwl(0 1 {tk+(nwarm+1)*tclk} 1 {tk+(nwarm+1)*tclk+tedge} 0 {tk+(nwarm+2)*tclk} 0
+ {tk+(nwarm+2)*tclk+tedge} 1 {tk+(nwarm+6)*tclk} 1 {tk+(nwarm+6)*tclk+tedge} 0)
* DAC selects: P2 gated by each decision, so that they take P2's edges
BSH   sh   0 v = v(p2)*v(hdec)
BSHB  shb  0 v = {vdd} - v(p2)*v(hdec)
BSNH  snh  0 v = v(p2)*(1 - v(hdec))
BSNHB snhb 0 v = {vdd} - v(p2)*(1 - v(hdec))
BSL   sl   0 v = v(p2)*v(ldec)
BSLB  slb  0 v = {vdd} - v(p2)*v(ldec)
BSNL  snl  0 v = v(p2)*(1 - v(ldec))
BSNLB snlb 0 v = {vdd} - v(p2)*(1 - v(ldec))

* input: CM 0.8 V, changed 10 ns before each phase 1 (S3 open), 1 ns edges, through 50 ohm
.param ti={tdel-10n}
VD vd_src 0 pwl(0 0
+ {ti+(nwarm+0)*tclk} 0 {ti+(nwarm+0)*tclk+1n} 0.78
+ {ti+(nwarm+1)*tclk} 0.78 {ti+(nwarm+1)*tclk+1n} -0.78
+ {ti+(nwarm+2)*tclk} -0.78 {ti+(nwarm+2)*tclk+1n} 0.201
+ {ti+(nwarm+3)*tclk} 0.201 {ti+(nwarm+3)*tclk+1n} 0.199
+ {ti+(nwarm+4)*tclk} 0.199 {ti+(nwarm+4)*tclk+1n} 0
+ {ti+(nwarm+5)*tclk} 0 {ti+(nwarm+5)*tclk+1n} -0.199
+ {ti+(nwarm+6)*tclk} -0.199 {ti+(nwarm+6)*tclk+1n} -0.201)
VCM cm_src 0 0.8
EVP vinp_src cm_src vd_src 0 0.5
EVN vinn_src cm_src vd_src 0 -0.5
RVP vinp_src vinp 50
RVN vinn_src vinn 50

*==== DUT ===================================================================================
XBIAS iref vbp vbpc vbnc vcmb vcmi ibh ibl vdd 0 midrac_bias
* op-amp pins joined to the network's outputs, as the top cell joins them
XCORE vinp vinn outp outn outp outn bp bn vrefp vrefn vcmi vbp vbpc vbnc vcmb
+ p1 p1b p1e p1eb p2 p2b p1 p1b p1i p1ib sh shb snh snhb sl slb snl snlb vdd 0 midrac_core
* loads outside the core: sample-bus route to the comparators, the comparator bias outputs
CBP bp 0 30f
CBN bn 0 30f
RIBH ibh 0 20k
RIBL ibl 0 20k

* start near the cycling levels (CMC near VCMB, X at VCMI)
.ic v(outp)=0.8 v(outn)=0.8 v(xcore.cmc)=0.75 v(xcore.xp)=0.4 v(xcore.xn)=0.4

*==== Measures ==============================================================================
.csparam tdel={tdel}
.csparam tclk={tclk}
.csparam tp1e={tp1e}
.csparam tp2d={tp2d}
.csparam tp2={tp2}
.csparam nwarm={nwarm}
.csparam nconv={nconv}
.csparam tstop={tstop}

*==== Probe =================================================================================
.save v(vinp) v(vinn) v(outp) v(outn) v(vrefp) v(vrefn)

.control
set num_threads=1
set inner_nets = ( xcore.xp xcore.xn xcore.cmc )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
tran 0.05n $&tstop
let vind = v(vinp) - v(vinn)
let outd = v(outp) - v(outn)
let vref = v(vrefp) - v(vrefn)
let dsel = vector(7)*0
let dsel[0] = 1
let dsel[1] = -1
let dsel[2] = 1
let dsel[6] = -1
* take the fifth input's signed error: mid-scale (D = 0), the core's residue offset
let kmid = 4
let max_err_mv = -1
let mid_err_mv = 0
let k = 0
while k < nconv
  * input held at the top-plate sampling edge (P1E), residue 0.1 ns before phase 2 ends
  let t0 = tdel + (nwarm + k)*tclk
  let ts = t0 + tp1e - 0.1e-9
  let te = t0 + tp2d + tp2 - 0.1e-9
  let vs = 0
  let vo = 0
  let vr = 0
  meas tran vs find vind at=$&ts
  meas tran vo find outd at=$&te
  meas tran vr find vref at=$&te
  let err_mv = 1e3*(vo - (2*vs - dsel[k]*vr))
  let res_mv = 1e3*vo
  let in_mv = 1e3*vs
  let dk = dsel[k]
  echo core_residue: input $&in_mv mV, D = $&dk, residue $&res_mv mV, error $&err_mv mV
  if abs(err_mv) gt max_err_mv
    let max_err_mv = abs(err_mv)
  end
  if k eq kmid
    let mid_err_mv = err_mv
  end
  let k = k + 1
end
print max_err_mv
print mid_err_mv
.endc
.end

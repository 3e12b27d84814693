* First codes after the clock starts and a short reset

*** Include: the levels above the leaf cells (signoff supplies the leaf cells, the drawn blocks
* as extracted from their layouts, and the models)
.include $ROOT/analog/midrac_logic_if.spice
.include $ROOT/analog/midrac_analog.spice
.include $ROOT/analog/midrac.spice

*** Options
* reltol 2e-3, as in the other converter decks (its proof in docs/ci-budget.md)
.option method=gear klu reltol=2e-3

*** Parameters
* Supply settled: the operating point with CLK high and static and RST_N low. CLK starts at
* t = 0 with a falling edge (a delay of minus half a period)
.param vdd=1.8 vdd0={vdd} tramp=1n
.param tclk=50n tdel={-tclk/2}
* Hold: RST_N released 10 ns after the last rising CLK edge that leaves the release at or before
* thold (the datasheet's T) from the clock's start
.param thold=1.5u
.param tedge={tdel+tclk*floor((thold-tdel-10n)/tclk)}
.param trst={tedge+10n}
* P3 of conversion j rises 2 + 5 j edges after the release edge; its level is applied 3 periods
* before, the first one from t = 0
.param tconv={5*tclk}
.param tstop={tedge+18*tclk+10n}

*** Force
.include $ROOT/benches/common/top_force.spice
* three inputs off code centres, one a conversion: ideal codes 36, 17, 54
VD vd_src 0 pwl(0 0.1234
+ {tedge+4*tclk} 0.1234 {tedge+4*tclk+1n} -0.3456
+ {tedge+9*tclk} -0.3456 {tedge+9*tclk+1n} 0.5678
+ )

.csparam tstop={tstop}
.csparam trst={trst}

*** Probe: only what is read
.save v(vinp) v(vinn) v(xdut.xana.p3) v(rst_n) v(dvalid) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
+ v(xdut.outp) v(xdut.outn)

.control
set num_threads=1
* trtol back to 7 under XSPICE and a 0.2 ns step cap, as in the other converter decks
set xtrtol=7
tran 0.1n $&tstop 0 0.2n
* output common mode at the start and when RST_N is released (the CMFB holds 0.8 V)
let out_cm_start_v = (v(xdut.outp)[0] + v(xdut.outn)[0]) / 2
meas tran outp_rel find v(xdut.outp) at=$&trst
meas tran outn_rel find v(xdut.outn) at=$&trst
let out_cm_rel_v = (outp_rel + outn_rel) / 2
let hold_ns = $&trst * 1e9
print out_cm_start_v out_cm_rel_v hold_ns
* Record for midrac.convert
let vind = v(vinp) - v(vinn)
let p3 = v(xdut.xana.p3)
let rst_n = v(rst_n)
let dvalid = v(dvalid)
let d5 = v(d5)
let d4 = v(d4)
let d3 = v(d3)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata convert.dat vind p3 rst_n dvalid d5 d4 d3 d2 d1 d0 vdd
.endc
.end

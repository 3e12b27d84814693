* Converter start-up from a supply ramp

*** Include: the levels above the leaf cells (signoff supplies the leaf cells, the drawn core
* as extracted from its layout, and the models)
.include $ROOT/analog/midrac_logic_if.spice
.include $ROOT/analog/midrac_analog.spice
.include $ROOT/analog/midrac.spice

*** Options
* Relax reltol to 2e-3 to save about a sixth of the run: against 1e-3 the codes of convert and
* the residue errors of residue move by at most 0.02 mV (tt, ss_cold).
.option method=gear klu reltol=2e-3

*** Parameters
* Ramp the supply from 0 V in 1 us: bias, VCMI, the CMFB and the decoupling start from zero
.param vdd=1.8 vdd0=0 tramp=1u
.param tclk=50n tdel=5n
* RST_N released 10 ns after rising edge 28 (1.415 us); P3 of conversion j then rises with clock
* edge 30 + 5 j, so conversion 6 rises at edge 60 = 3.005 us, 2 us after the ramp's end.
.param trst={tdel+28*tclk+10n}
* counted conversions at edges 60, 65, 70, 75; each level applied 3 periods before its P3
.param tin={tdel+57*tclk} tconv={5*tclk}
.param tstop={tdel+81*tclk+10n}

*** Force
.include $ROOT/benches/common/top_force.spice
* mid-scale until the first counted conversion, then four inputs at code centres
VD vd_src 0 pwl(0 0
+ {tin} 0 {tin+1n} -0.6000
+ {tin+1*tconv} -0.6000 {tin+1*tconv+1n} 0.6000
+ {tin+2*tconv} 0.6000 {tin+2*tconv+1n} -0.2000
+ {tin+3*tconv} -0.2000 {tin+3*tconv+1n} 0.2000
+ )

.csparam tstop={tstop}

*** Probe: only what is read
.save v(vinp) v(vinn) v(xdut.xana.p3) v(rst_n) v(dvalid) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)

.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1; 7, its usual value, halves the run with the same
* codes (convert tt and ff_cold, startup tt; mismatch samples 1-3 within 0.012 mV of residue)
set xtrtol=7
* Step at most 0.2 ns, not the output step's 0.1: the same codes at every corner and residue
* errors within 0.09 mV (convert, residue; extracted core), for about a fifth less CPU
tran 0.1n $&tstop 0 0.2n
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

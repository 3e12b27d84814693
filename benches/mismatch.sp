* Converter with mismatch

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
* One mismatch sample a run: signoff runs the deck once for each fixed seed
.param vdd=1.8 vdd0={vdd} tramp=1n
.param tclk=50n tdel=5n
.param trst={tdel+tclk+10n}
* conversion k's level is applied 3 periods before its P3 (as in convert)
.param tconv={5*tclk} tin={tdel}
.param tstop={tdel+24*tclk+10n}

*** Force
.include $ROOT/benches/common/top_force.spice
* Four inputs 0.25 LSB either side of the major transitions 31|32 (+12.5 mV) and 15|16 (-387.5 mV)
VD vd_src 0 pwl(0 0.00625
+ {tin+1*tconv} 0.00625 {tin+1*tconv+1n} 0.01875
+ {tin+2*tconv} 0.01875 {tin+2*tconv+1n} -0.39375
+ {tin+3*tconv} -0.39375 {tin+3*tconv+1n} -0.38125
+ )

.csparam tstop={tstop}

* transient start: X, the outputs and the CMFB control node CMC, which only capacitors and off
* switches touch at the operating point, preset near their cycling levels (released at t = 0), so
* that two clock periods before the first conversion are enough
.ic v(xdut.xana.xcore.xp)=0.4 v(xdut.xana.xcore.xn)=0.4 v(xdut.outp)=0.8 v(xdut.outn)=0.8
+ v(xdut.xana.xcore.cmc)=0.78

*** Probe: only what is read
* Save outd and p2 for the cycle-1 residue res1_k_mv, which differs between samples
.save v(vinp) v(vinn) v(xdut.xana.p3) v(xdut.xana.p2) v(xdut.outp) v(xdut.outn) v(rst_n) v(dvalid)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)

.control
set num_threads=1
set inner_nets = ( xdut.xana.xcore.xp xdut.xana.xcore.xn xdut.xana.xcore.cmc )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
* XSPICE devices make ngspice drop trtol to 1; 7, its usual value, halves the run with the same
* codes (convert tt and ff_cold, startup tt; mismatch samples 1-3 within 0.012 mV of residue)
set xtrtol=7
* Step at most 0.2 ns, not the output step's 0.1: the same codes at every corner and residue
* errors within 0.09 mV (convert, residue; extracted core), for about a fifth less CPU
tran 0.1n $&tstop 0 0.2n
let vind = v(vinp) - v(vinn)
let p3 = v(xdut.xana.p3)
let p2 = v(xdut.xana.p2)
let outd = v(xdut.outp) - v(xdut.outn)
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
wrdata convert.dat vind p3 rst_n dvalid d5 d4 d3 d2 d1 d0 vdd outd p2
.endc
.end

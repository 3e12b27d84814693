* Whole converter at 6 MS/s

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
.param vdd=1.8 vdd0={vdd} tramp=1n
* 30 MHz clock: five cycles a conversion, phases of ~15.5 ns
.param tclk=33.333n tdel=5n
* RST_N: released 8 ns after the 2nd rising edge, inside its window (>= 2 ns after the rise,
* >= 5 ns before the fall of a 16.7 ns high phase)
.param trst={tdel+tclk+8n}
* inputs: conversion k's level is applied 3 periods before its P3 (100 ns to settle)
.param tconv={5*tclk} tin={tdel}
.param tstop={tdel+44*tclk+10n}

*** Force
.include $ROOT/benches/common/top_force.spice
* 8 differential inputs at code centres, -0.7 V to +0.7 V in steps of 0.2 V (codes 3 to 59)
VD vd_src 0 pwl(0 -0.7000
+ {tin+1*tconv} -0.7000 {tin+1*tconv+1n} -0.5000
+ {tin+2*tconv} -0.5000 {tin+2*tconv+1n} -0.3000
+ {tin+3*tconv} -0.3000 {tin+3*tconv+1n} -0.1000
+ {tin+4*tconv} -0.1000 {tin+4*tconv+1n} 0.1000
+ {tin+5*tconv} 0.1000 {tin+5*tconv+1n} 0.3000
+ {tin+6*tconv} 0.3000 {tin+6*tconv+1n} 0.5000
+ {tin+7*tconv} 0.5000 {tin+7*tconv+1n} 0.7000
+ )

.csparam tstop={tstop}

* transient start: X, the outputs and the CMFB control node CMC, which only capacitors and off
* switches touch at the operating point, preset near their cycling levels (released at t = 0), so
* that two clock periods before the first conversion are enough
.ic v(xdut.xana.xcore.xp)=0.4 v(xdut.xana.xcore.xn)=0.4 v(xdut.outp)=0.8 v(xdut.outn)=0.8
+ v(xdut.xana.xcore.cmc)=0.78

*** Probe: only what is read
.save v(vinp) v(vinn) v(xdut.xana.p3) v(rst_n) v(dvalid) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)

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

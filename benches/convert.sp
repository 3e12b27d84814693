* Whole converter at 4 MS/s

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
.param tclk=50n tdel=5n
* RST_N: released 10 ns after the 2nd rising edge; the first whole conversion samples (P3) in
* the clock-high phase starting 3 periods in.
.param trst={tdel+tclk+10n}
* inputs: conversion k's level is applied 3 periods before its P3 (150 ns to settle)
.param tconv={5*tclk} tin={tdel}
.param tstop={tdel+84*tclk+10n} tpow={tdel+3*tclk}

*** Force
.include $ROOT/benches/common/top_force.spice
* 16 differential inputs, -0.78 V to +0.78 V in steps of 0.104 V
VD vd_src 0 pwl(0 -0.7800
+ {tin+1*tconv} -0.7800 {tin+1*tconv+1n} -0.6760
+ {tin+2*tconv} -0.6760 {tin+2*tconv+1n} -0.5720
+ {tin+3*tconv} -0.5720 {tin+3*tconv+1n} -0.4680
+ {tin+4*tconv} -0.4680 {tin+4*tconv+1n} -0.3640
+ {tin+5*tconv} -0.3640 {tin+5*tconv+1n} -0.2600
+ {tin+6*tconv} -0.2600 {tin+6*tconv+1n} -0.1560
+ {tin+7*tconv} -0.1560 {tin+7*tconv+1n} -0.0520
+ {tin+8*tconv} -0.0520 {tin+8*tconv+1n} 0.0520
+ {tin+9*tconv} 0.0520 {tin+9*tconv+1n} 0.1560
+ {tin+10*tconv} 0.1560 {tin+10*tconv+1n} 0.2600
+ {tin+11*tconv} 0.2600 {tin+11*tconv+1n} 0.3640
+ {tin+12*tconv} 0.3640 {tin+12*tconv+1n} 0.4680
+ {tin+13*tconv} 0.4680 {tin+13*tconv+1n} 0.5720
+ {tin+14*tconv} 0.5720 {tin+14*tconv+1n} 0.6760
+ {tin+15*tconv} 0.6760 {tin+15*tconv+1n} 0.7800
+ )

* transient start: X, the outputs and the CMFB control node CMC, which only capacitors and off
* switches touch at the operating point, preset near their cycling levels (released at t = 0), so
* that two clock periods before the first conversion are enough
.ic v(xdut.xana.xcore.xp)=0.4 v(xdut.xana.xcore.xn)=0.4 v(xdut.outp)=0.8 v(xdut.outn)=0.8
+ v(xdut.xana.xcore.cmc)=0.78

*** Measures (in the control block): mean supply power while converting, from tpow to tstop
.csparam tstop={tstop}
.csparam tpow={tpow}

*** Probe: only what is read
.save v(vinp) v(vinn) v(xdut.xana.p3) v(rst_n) v(dvalid) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(vdd)
+ v(vsup) vsup#branch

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
meas tran isup avg i(vsup) from=$&tpow to=$&tstop > /dev/null
let power_mw = -isup * v(vsup)[length(v(vsup))-1] * 1e3
print power_mw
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

* MDAC mid-scale residue with an ideal op-amp

*------------------------------------------------------------------ Include
* (midrac_mdac is supplied by the configuration's cell list)
* The cell runs on its schematic with wire-load estimates, not on the drawn core's extraction

*------------------------------------------------------------------ Options
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

*------------------------------------------------------------------ Parameters
* cycle 1 alone, as in mdac_ideal: phase 1 (P3) from t = 0, phase 2 from 30.9 ns to 54.5 ns
.param vdd=1.8 e=0.1n
.param tf1e=29.5n tf1=29.9n tr2=30.9n tf2=54.5n
.param t_end1=54.3n tstop=54.4n
.param gbw=190e6 a0=1e5
* select-line lag behind P2 (sub-ADC select gates): TP->X (on P2) opens first
.param ds=0.25n

*------------------------------------------------------------------ Force
VDD vdds 0 {vdd}
RVDD vdds vdd 1
* phases (ideal PWL, complements cross at the same instant); P1I stays low in cycle 1
VP1   p1   0 pwl(0 {vdd} {tf1-e} {vdd} {tf1+e} 0)
VP1B  p1b  0 pwl(0 0 {tf1-e} 0 {tf1+e} {vdd})
VP1E  p1e  0 pwl(0 {vdd} {tf1e-e} {vdd} {tf1e+e} 0)
VP1EB p1eb 0 pwl(0 0 {tf1e-e} 0 {tf1e+e} {vdd})
VP3   p3   0 pwl(0 {vdd} {tf1-e} {vdd} {tf1+e} 0)
VP3B  p3b  0 pwl(0 0 {tf1-e} 0 {tf1+e} {vdd})
VP1I  p1i  0 0
VP1IB p1ib 0 {vdd}
VP2   p2   0 pwl(0 0 {tr2-e} 0 {tr2+e} {vdd} {tf2-e} {vdd} {tf2+e} 0)
VP2B  p2b  0 pwl(0 {vdd} {tr2-e} {vdd} {tr2+e} 0 {tf2-e} 0 {tf2+e} {vdd})

* DAC selects for D = 0 (H = 0, L = 1): C1a to VREFN through SL, C1b to VREFP through SNH; they
* follow P2 through the sub-ADC's gates, ds behind it at both edges
VSEL  sel  0 pwl(0 0 {tr2-e+ds} 0 {tr2+e+ds} {vdd} {tf2-e+ds} {vdd} {tf2+e+ds} 0)
BSELB selb 0 v = v(vdd) - v(sel)
VLOW  low  0 0
BHIGH high 0 v = v(vdd)

* bench-only op-amp fixture: single pole (a0, gbw), output CM 0.8 V, inverting from XP to OUTP,
* 50 fF input capacitance per side, differential output reset to zero while P3 is high
.subckt opamp_fixture xp xn outp outn p3 vdd
G1  0 a xp xn 1m
R1  a 0 {a0/1m}
C1  a 0 {1m/(6.2832*gbw)}
Brst a 0 i = 1m*v(a)*v(p3)/v(vdd)
Ep  outp 0 value = {0.8 - 0.5*v(a)}
En  outn 0 value = {0.8 + 0.5*v(a)}
Cip xp 0 50f
Cin xn 0 50f
.ends opamp_fixture

* mid-scale input, references and VCMI through their source resistances
VIP vips 0 0.8
RIP vips vip 50
VIN vins 0 0.8
RIN vins vin 50
VRP vrps 0 1.2
RRP vrps vrp 50
VRN vrns 0 0.4
RRN vrns vrn 50
VCM vcms 0 0.4
RCM vcms vcm 100
CCM vcm 0 2p

*------------------------------------------------------------------ DUT
* selects in port order: SH SHB SNH SNHB SL SLB SNL SNLB
XM vip vin outp outn xp xn bp bn vrp vrn vcm p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ low high sel selb sel selb low high vdd 0 midrac_mdac
XA xp xn outp outn p3 vdd opamp_fixture

*------------------------------------------------------------------ Measures
.csparam tstop={tstop}
.csparam t_end1={t_end1}

*------------------------------------------------------------------ Probe
.save v(outp) v(outn)

*------------------------------------------------------------------ control
.control
set num_threads=1
tran 20p $&tstop
* signed residue error at the end of phase 2 (ideal: 0 for input 0, D = 0)
let outd = v(outp) - v(outn)
let mid_res_v = 1
meas tran mid_res_v find outd at=$&t_end1
let mid_err_mv = 1e3*mid_res_v
print mid_err_mv
.endc
.end

* MDAC with an ideal op-amp

*------------------------------------------------------------------ Include
* (midrac_mdac is supplied by the configuration's cell list)
* The cell runs on its schematic with wire-load estimates, not on the drawn core's extraction

*------------------------------------------------------------------ Options
.options reltol=1e-4 vntol=1e-7 abstol=1e-13 method=gear

*------------------------------------------------------------------ Parameters
.param vdd=1.8 e=0.1n
* cycle 1: phase 1 (P3) from t = 0; cycle 2: phase 1 (P1I) from 55.5 ns
* tt timing: P1E falls 4.0 ns after the strobe, P1 0.4 ns after P1E, P2 rises 1.0 ns after P1
.param tf1e=29.5n tf1=29.9n tr2=30.9n tf2=54.5n tr1=55.5n tf1e2=79.5n tf12=79.9n tr22=80.9n tf22=104.5n
.param t_end1=54.3n t_end2=104.3n tstop=104.4n
.param gbw=190e6 a0=1e5
* select-line lag behind P2 (sub-ADC select gates): TP->X (on P2) opens first
.param ds=0.25n

*------------------------------------------------------------------ Force
VDD vdds 0 {vdd}
RVDD vdds vdd 1
* phases (ideal PWL, complements cross at the same instant)
VP1   p1   0 pwl(0 {vdd} {tf1-e} {vdd} {tf1+e} 0 {tr1-e} 0 {tr1+e} {vdd} {tf12-e} {vdd} {tf12+e} 0)
VP1B  p1b  0 pwl(0 0 {tf1-e} 0 {tf1+e} {vdd} {tr1-e} {vdd} {tr1+e} 0 {tf12-e} 0 {tf12+e} {vdd})
VP1E  p1e  0 pwl(0 {vdd} {tf1e-e} {vdd} {tf1e+e} 0 {tr1-e} 0 {tr1+e} {vdd} {tf1e2-e} {vdd} {tf1e2+e} 0)
VP1EB p1eb 0 pwl(0 0 {tf1e-e} 0 {tf1e+e} {vdd} {tr1-e} {vdd} {tr1+e} 0 {tf1e2-e} 0 {tf1e2+e} {vdd})
VP3   p3   0 pwl(0 {vdd} {tf1-e} {vdd} {tf1+e} 0)
VP3B  p3b  0 pwl(0 0 {tf1-e} 0 {tf1+e} {vdd})
VP1I  p1i  0 pwl(0 0 {tr1-e} 0 {tr1+e} {vdd} {tf12-e} {vdd} {tf12+e} 0)
VP1IB p1ib 0 pwl(0 {vdd} {tr1-e} {vdd} {tr1+e} 0 {tf12-e} 0 {tf12+e} {vdd})
VP2   p2   0 pwl(0 0 {tr2-e} 0 {tr2+e} {vdd} {tf2-e} {vdd} {tf2+e} 0 {tr22-e} 0 {tr22+e} {vdd} {tf22-e} {vdd} {tf22+e} 0)
VP2B  p2b  0 pwl(0 {vdd} {tr2-e} {vdd} {tr2+e} 0 {tf2-e} 0 {tf2+e} {vdd} {tr22-e} {vdd} {tr22+e} 0 {tf22-e} 0 {tf22+e} {vdd})

* select lines follow P2 through the sub-ADC's gates: they lag P2 by ds at both edges
VP2D  p2d  0 pwl(0 0 {tr2-e+ds} 0 {tr2+e+ds} {vdd} {tf2-e+ds} {vdd} {tf2+e+ds} 0 {tr22-e+ds} 0 {tr22+e+ds} {vdd} {tf22-e+ds} {vdd} {tf22+e+ds} 0)
* select lines: SH = P2.H, SNH = P2.notH, SL = P2.L, SNL = P2.notL (h1, l1 in cycle 1; h2, l2 in cycle 2)
.subckt selgen p2 vdd sh shb snh snhb sl slb snl snlb h1=0 l1=0 h2=0 l2=0
Bsh   sh   0 v = v(p2)*(time < 55n ? h1 : h2)
Bsnh  snh  0 v = v(p2)*(time < 55n ? 1-h1 : 1-h2)
Bsl   sl   0 v = v(p2)*(time < 55n ? l1 : l2)
Bsnl  snl  0 v = v(p2)*(time < 55n ? 1-l1 : 1-l2)
Bshb  shb  0 v = v(vdd)-v(sh)
Bsnhb snhb 0 v = v(vdd)-v(snh)
Bslb  slb  0 v = v(vdd)-v(sl)
Bsnlb snlb 0 v = v(vdd)-v(snl)
.ends selgen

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

* case 1: vin = +0.800 V, D1 = +1, D2 = +1
VIP1 vip1s 0 {0.8+0.8/2}
RIP1 vip1s vip1 50
VIN1 vin1s 0 {0.8-0.8/2}
RIN1 vin1s vin1 50
VRP1 vrp1s 0 1.2
RRP1 vrp1s vrp1 50
VRN1 vrn1s 0 0.4
RRN1 vrn1s vrn1 50
VCM1 vcm1s 0 0.4
RCM1 vcm1s vcm1 100
CCM1 vcm1 0 2p
XSEL1 p2d vdd sh1 shb1 snh1 snhb1 sl1 slb1 snl1 snlb1 selgen h1=1 l1=1 h2=1 l2=1

* case 2: vin = +0.400 V, D1 = +1, D2 = +0
VIP2 vip2s 0 {0.8+0.4/2}
RIP2 vip2s vip2 50
VIN2 vin2s 0 {0.8-0.4/2}
RIN2 vin2s vin2 50
VRP2 vrp2s 0 1.2
RRP2 vrp2s vrp2 50
VRN2 vrn2s 0 0.4
RRN2 vrn2s vrn2 50
VCM2 vcm2s 0 0.4
RCM2 vcm2s vcm2 100
CCM2 vcm2 0 2p
XSEL2 p2d vdd sh2 shb2 snh2 snhb2 sl2 slb2 snl2 snlb2 selgen h1=1 l1=1 h2=0 l2=1

* case 3: vin = +0.201 V, D1 = +1, D2 = -1
VIP3 vip3s 0 {0.8+0.201/2}
RIP3 vip3s vip3 50
VIN3 vin3s 0 {0.8-0.201/2}
RIN3 vin3s vin3 50
VRP3 vrp3s 0 1.2
RRP3 vrp3s vrp3 50
VRN3 vrn3s 0 0.4
RRN3 vrn3s vrn3 50
VCM3 vcm3s 0 0.4
RCM3 vcm3s vcm3 100
CCM3 vcm3 0 2p
XSEL3 p2d vdd sh3 shb3 snh3 snhb3 sl3 slb3 snl3 snlb3 selgen h1=1 l1=1 h2=0 l2=0

* case 4: vin = +0.199 V, D1 = +1, D2 = -1
VIP4 vip4s 0 {0.8+0.199/2}
RIP4 vip4s vip4 50
VIN4 vin4s 0 {0.8-0.199/2}
RIN4 vin4s vin4 50
VRP4 vrp4s 0 1.2
RRP4 vrp4s vrp4 50
VRN4 vrn4s 0 0.4
RRN4 vrn4s vrn4 50
VCM4 vcm4s 0 0.4
RCM4 vcm4s vcm4 100
CCM4 vcm4 0 2p
XSEL4 p2d vdd sh4 shb4 snh4 snhb4 sl4 slb4 snl4 snlb4 selgen h1=1 l1=1 h2=0 l2=0

* case 5: vin = +0.201 V, D1 = +0, D2 = +1
VIP5 vip5s 0 {0.8+0.201/2}
RIP5 vip5s vip5 50
VIN5 vin5s 0 {0.8-0.201/2}
RIN5 vin5s vin5 50
VRP5 vrp5s 0 1.2
RRP5 vrp5s vrp5 50
VRN5 vrn5s 0 0.4
RRN5 vrn5s vrn5 50
VCM5 vcm5s 0 0.4
RCM5 vcm5s vcm5 100
CCM5 vcm5 0 2p
XSEL5 p2d vdd sh5 shb5 snh5 snhb5 sl5 slb5 snl5 snlb5 selgen h1=0 l1=1 h2=1 l2=1

* case 6: vin = +0.199 V, D1 = +0, D2 = +1
VIP6 vip6s 0 {0.8+0.199/2}
RIP6 vip6s vip6 50
VIN6 vin6s 0 {0.8-0.199/2}
RIN6 vin6s vin6 50
VRP6 vrp6s 0 1.2
RRP6 vrp6s vrp6 50
VRN6 vrn6s 0 0.4
RRN6 vrn6s vrn6 50
VCM6 vcm6s 0 0.4
RCM6 vcm6s vcm6 100
CCM6 vcm6 0 2p
XSEL6 p2d vdd sh6 shb6 snh6 snhb6 sl6 slb6 snl6 snlb6 selgen h1=0 l1=1 h2=1 l2=1

* case 7: vin = +0.000 V, D1 = +0, D2 = +0
VIP7 vip7s 0 {0.8+0.0/2}
RIP7 vip7s vip7 50
VIN7 vin7s 0 {0.8-0.0/2}
RIN7 vin7s vin7 50
VRP7 vrp7s 0 1.2
RRP7 vrp7s vrp7 50
VRN7 vrn7s 0 0.4
RRN7 vrn7s vrn7 50
VCM7 vcm7s 0 0.4
RCM7 vcm7s vcm7 100
CCM7 vcm7 0 2p
XSEL7 p2d vdd sh7 shb7 snh7 snhb7 sl7 slb7 snl7 snlb7 selgen h1=0 l1=1 h2=0 l2=1

* case 8: vin = -0.199 V, D1 = +0, D2 = -1
VIP8 vip8s 0 {0.8+-0.199/2}
RIP8 vip8s vip8 50
VIN8 vin8s 0 {0.8--0.199/2}
RIN8 vin8s vin8 50
VRP8 vrp8s 0 1.2
RRP8 vrp8s vrp8 50
VRN8 vrn8s 0 0.4
RRN8 vrn8s vrn8 50
VCM8 vcm8s 0 0.4
RCM8 vcm8s vcm8 100
CCM8 vcm8 0 2p
XSEL8 p2d vdd sh8 shb8 snh8 snhb8 sl8 slb8 snl8 snlb8 selgen h1=0 l1=1 h2=0 l2=0

* case 9: vin = -0.201 V, D1 = +0, D2 = -1
VIP9 vip9s 0 {0.8+-0.201/2}
RIP9 vip9s vip9 50
VIN9 vin9s 0 {0.8--0.201/2}
RIN9 vin9s vin9 50
VRP9 vrp9s 0 1.2
RRP9 vrp9s vrp9 50
VRN9 vrn9s 0 0.4
RRN9 vrn9s vrn9 50
VCM9 vcm9s 0 0.4
RCM9 vcm9s vcm9 100
CCM9 vcm9 0 2p
XSEL9 p2d vdd sh9 shb9 snh9 snhb9 sl9 slb9 snl9 snlb9 selgen h1=0 l1=1 h2=0 l2=0

* case 10: vin = -0.199 V, D1 = -1, D2 = +1
VIP10 vip10s 0 {0.8+-0.199/2}
RIP10 vip10s vip10 50
VIN10 vin10s 0 {0.8--0.199/2}
RIN10 vin10s vin10 50
VRP10 vrp10s 0 1.2
RRP10 vrp10s vrp10 50
VRN10 vrn10s 0 0.4
RRN10 vrn10s vrn10 50
VCM10 vcm10s 0 0.4
RCM10 vcm10s vcm10 100
CCM10 vcm10 0 2p
XSEL10 p2d vdd sh10 shb10 snh10 snhb10 sl10 slb10 snl10 snlb10 selgen h1=0 l1=0 h2=1 l2=1

* case 11: vin = -0.201 V, D1 = -1, D2 = +1
VIP11 vip11s 0 {0.8+-0.201/2}
RIP11 vip11s vip11 50
VIN11 vin11s 0 {0.8--0.201/2}
RIN11 vin11s vin11 50
VRP11 vrp11s 0 1.2
RRP11 vrp11s vrp11 50
VRN11 vrn11s 0 0.4
RRN11 vrn11s vrn11 50
VCM11 vcm11s 0 0.4
RCM11 vcm11s vcm11 100
CCM11 vcm11 0 2p
XSEL11 p2d vdd sh11 shb11 snh11 snhb11 sl11 slb11 snl11 snlb11 selgen h1=0 l1=0 h2=1 l2=1

* case 12: vin = -0.400 V, D1 = -1, D2 = +0
VIP12 vip12s 0 {0.8+-0.4/2}
RIP12 vip12s vip12 50
VIN12 vin12s 0 {0.8--0.4/2}
RIN12 vin12s vin12 50
VRP12 vrp12s 0 1.2
RRP12 vrp12s vrp12 50
VRN12 vrn12s 0 0.4
RRN12 vrn12s vrn12 50
VCM12 vcm12s 0 0.4
RCM12 vcm12s vcm12 100
CCM12 vcm12 0 2p
XSEL12 p2d vdd sh12 shb12 snh12 snhb12 sl12 slb12 snl12 snlb12 selgen h1=0 l1=0 h2=0 l2=1

* case 13: vin = -0.800 V, D1 = -1, D2 = -1
VIP13 vip13s 0 {0.8+-0.8/2}
RIP13 vip13s vip13 50
VIN13 vin13s 0 {0.8--0.8/2}
RIN13 vin13s vin13 50
VRP13 vrp13s 0 1.2
RRP13 vrp13s vrp13 50
VRN13 vrn13s 0 0.4
RRN13 vrn13s vrn13 50
VCM13 vcm13s 0 0.4
RCM13 vcm13s vcm13 100
CCM13 vcm13 0 2p
XSEL13 p2d vdd sh13 shb13 snh13 snhb13 sl13 slb13 snl13 snlb13 selgen h1=0 l1=0 h2=0 l2=0


*------------------------------------------------------------------ DUT
XM1 vip1 vin1 op1 on1 xp1 xn1 bp1 bn1 vrp1 vrn1 vcm1 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh1 shb1 snh1 snhb1 sl1 slb1 snl1 snlb1 vdd 0 midrac_mdac
XA1 xp1 xn1 op1 on1 p3 vdd opamp_fixture
XM2 vip2 vin2 op2 on2 xp2 xn2 bp2 bn2 vrp2 vrn2 vcm2 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh2 shb2 snh2 snhb2 sl2 slb2 snl2 snlb2 vdd 0 midrac_mdac
XA2 xp2 xn2 op2 on2 p3 vdd opamp_fixture
XM3 vip3 vin3 op3 on3 xp3 xn3 bp3 bn3 vrp3 vrn3 vcm3 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh3 shb3 snh3 snhb3 sl3 slb3 snl3 snlb3 vdd 0 midrac_mdac
XA3 xp3 xn3 op3 on3 p3 vdd opamp_fixture
XM4 vip4 vin4 op4 on4 xp4 xn4 bp4 bn4 vrp4 vrn4 vcm4 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh4 shb4 snh4 snhb4 sl4 slb4 snl4 snlb4 vdd 0 midrac_mdac
XA4 xp4 xn4 op4 on4 p3 vdd opamp_fixture
XM5 vip5 vin5 op5 on5 xp5 xn5 bp5 bn5 vrp5 vrn5 vcm5 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh5 shb5 snh5 snhb5 sl5 slb5 snl5 snlb5 vdd 0 midrac_mdac
XA5 xp5 xn5 op5 on5 p3 vdd opamp_fixture
XM6 vip6 vin6 op6 on6 xp6 xn6 bp6 bn6 vrp6 vrn6 vcm6 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh6 shb6 snh6 snhb6 sl6 slb6 snl6 snlb6 vdd 0 midrac_mdac
XA6 xp6 xn6 op6 on6 p3 vdd opamp_fixture
XM7 vip7 vin7 op7 on7 xp7 xn7 bp7 bn7 vrp7 vrn7 vcm7 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh7 shb7 snh7 snhb7 sl7 slb7 snl7 snlb7 vdd 0 midrac_mdac
XA7 xp7 xn7 op7 on7 p3 vdd opamp_fixture
XM8 vip8 vin8 op8 on8 xp8 xn8 bp8 bn8 vrp8 vrn8 vcm8 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh8 shb8 snh8 snhb8 sl8 slb8 snl8 snlb8 vdd 0 midrac_mdac
XA8 xp8 xn8 op8 on8 p3 vdd opamp_fixture
XM9 vip9 vin9 op9 on9 xp9 xn9 bp9 bn9 vrp9 vrn9 vcm9 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh9 shb9 snh9 snhb9 sl9 slb9 snl9 snlb9 vdd 0 midrac_mdac
XA9 xp9 xn9 op9 on9 p3 vdd opamp_fixture
XM10 vip10 vin10 op10 on10 xp10 xn10 bp10 bn10 vrp10 vrn10 vcm10 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh10 shb10 snh10 snhb10 sl10 slb10 snl10 snlb10 vdd 0 midrac_mdac
XA10 xp10 xn10 op10 on10 p3 vdd opamp_fixture
XM11 vip11 vin11 op11 on11 xp11 xn11 bp11 bn11 vrp11 vrn11 vcm11 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh11 shb11 snh11 snhb11 sl11 slb11 snl11 snlb11 vdd 0 midrac_mdac
XA11 xp11 xn11 op11 on11 p3 vdd opamp_fixture
XM12 vip12 vin12 op12 on12 xp12 xn12 bp12 bn12 vrp12 vrn12 vcm12 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh12 shb12 snh12 snhb12 sl12 slb12 snl12 snlb12 vdd 0 midrac_mdac
XA12 xp12 xn12 op12 on12 p3 vdd opamp_fixture
XM13 vip13 vin13 op13 on13 xp13 xn13 bp13 bn13 vrp13 vrn13 vcm13 p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib
+ sh13 shb13 snh13 snhb13 sl13 slb13 snl13 snlb13 vdd 0 midrac_mdac
XA13 xp13 xn13 op13 on13 p3 vdd opamp_fixture

*------------------------------------------------------------------ Measures
* residues at the end of phase 2 (t_end1, t_end2), read in the control block from the linearized run

*------------------------------------------------------------------ Probe
.save v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8) v(op9) v(on9) v(op10) v(on10) v(op11) v(on11) v(op12) v(on12) v(op13) v(on13) i(vdd)

*------------------------------------------------------------------ control
.control
set num_threads=1
tran 20p 104.4n
* uniform 20 ps grid: sample index of t_end1 = 54.3 ns and t_end2 = 104.3 ns
linearize
let k1 = 2715
let k2 = 5215
* the grid must hold t_end1 and t_end2 at those indices, else the residues read are not theirs
if (length(time) ne 5221) | (abs(time[k1] - 54.3n) gt 1p) | (abs(time[k2] - 104.3n) gt 1p)
  echo "mdac_ideal: the linearized grid does not hold the end of phase 2 at k1, k2"
  quit 1
end
let vref = 0.8
* mean VDD current of one MDAC (its local delay chains), over both cycles
let supply_ua = -mean(i(vdd))/13*1e6
let r1_1 = v(op1)[k1] - v(on1)[k1]
let r2_1 = v(op1)[k2] - v(on1)[k2]
let r1_2 = v(op2)[k1] - v(on2)[k1]
let r2_2 = v(op2)[k2] - v(on2)[k2]
let r1_3 = v(op3)[k1] - v(on3)[k1]
let r2_3 = v(op3)[k2] - v(on3)[k2]
let r1_4 = v(op4)[k1] - v(on4)[k1]
let r2_4 = v(op4)[k2] - v(on4)[k2]
let r1_5 = v(op5)[k1] - v(on5)[k1]
let r2_5 = v(op5)[k2] - v(on5)[k2]
let r1_6 = v(op6)[k1] - v(on6)[k1]
let r2_6 = v(op6)[k2] - v(on6)[k2]
let r1_7 = v(op7)[k1] - v(on7)[k1]
let r2_7 = v(op7)[k2] - v(on7)[k2]
let r1_8 = v(op8)[k1] - v(on8)[k1]
let r2_8 = v(op8)[k2] - v(on8)[k2]
let r1_9 = v(op9)[k1] - v(on9)[k1]
let r2_9 = v(op9)[k2] - v(on9)[k2]
let r1_10 = v(op10)[k1] - v(on10)[k1]
let r2_10 = v(op10)[k2] - v(on10)[k2]
let r1_11 = v(op11)[k1] - v(on11)[k1]
let r2_11 = v(op11)[k2] - v(on11)[k2]
let r1_12 = v(op12)[k1] - v(on12)[k1]
let r2_12 = v(op12)[k2] - v(on12)[k2]
let r1_13 = v(op13)[k1] - v(on13)[k1]
let r2_13 = v(op13)[k2] - v(on13)[k2]
* cycle 1 against 2 Vin - D1 Vref, cycle 2 against 2 res1 - D2 Vref with res1 as measured
let err1 = 0
let err2 = 0
let e1 = abs(r1_1 - (2*0.8 - (1)*vref))
let e2 = abs(r2_1 - (2*r1_1 - (1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_2 - (2*0.4 - (1)*vref))
let e2 = abs(r2_2 - (2*r1_2 - (0)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_3 - (2*0.201 - (1)*vref))
let e2 = abs(r2_3 - (2*r1_3 - (-1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_4 - (2*0.199 - (1)*vref))
let e2 = abs(r2_4 - (2*r1_4 - (-1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_5 - (2*0.201 - (0)*vref))
let e2 = abs(r2_5 - (2*r1_5 - (1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_6 - (2*0.199 - (0)*vref))
let e2 = abs(r2_6 - (2*r1_6 - (1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_7 - (2*0.0 - (0)*vref))
let e2 = abs(r2_7 - (2*r1_7 - (0)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_8 - (2*-0.199 - (0)*vref))
let e2 = abs(r2_8 - (2*r1_8 - (-1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_9 - (2*-0.201 - (0)*vref))
let e2 = abs(r2_9 - (2*r1_9 - (-1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_10 - (2*-0.199 - (-1)*vref))
let e2 = abs(r2_10 - (2*r1_10 - (1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_11 - (2*-0.201 - (-1)*vref))
let e2 = abs(r2_11 - (2*r1_11 - (1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_12 - (2*-0.4 - (-1)*vref))
let e2 = abs(r2_12 - (2*r1_12 - (0)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let e1 = abs(r1_13 - (2*-0.8 - (-1)*vref))
let e2 = abs(r2_13 - (2*r1_13 - (-1)*vref))
if e1 gt err1
  let err1 = e1
end
if e2 gt err2
  let err2 = e2
end
let max_err_c1_mv = err1*1000
let max_err_c2_mv = err2*1000
let max_err_mv = max_err_c1_mv
if max_err_c2_mv gt max_err_mv
  let max_err_mv = max_err_c2_mv
end
print max_err_c1_mv max_err_c2_mv max_err_mv supply_ua
.endc
.end

* Input-referred noise estimate

*==== Include ===============================================================================
* (models, temperature, the cell midrac_bias and the drawn core midrac_core, as extracted from
* its layout, come from signoff)

*==== Options ===============================================================================
* The default sparse solver: KLU breaks .noise.
.option method=gear

*==== Parameters ============================================================================
.param lbig=1e13
* Integrate from 1 Hz to far above the loop's crossover. Flicker noise below 1 kHz adds
* about 2 % of the output noise power at tt.
.param fstart=1 fstop=100g
.csparam fstart={fstart}
.csparam fstop={fstop}

*==== Force =================================================================================
* supply through 1 ohm, references through 50 ohm with the top cell's decoupling, IREF from
* 10 Mohm // 2 pF, input at its common mode through 50 ohm
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
VRP vrefp_src 0 1.2
RRP vrefp_src vrefp 50
XDCP vrefp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
VRN vrefn_src 0 0.4
RRN vrefn_src vrefn 50
XDCN vrefn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
IIREF 0 iref 10u
RIREF iref 0 10meg
CIREF iref 0 2p
VCM cm_src 0 0.8
RVP cm_src vinp 50
RVN cm_src vinn 50

* phases held in phase 2: P2 high, P1, P1E, P3, P1I low
* Hold the phase-2 state because ngspice has no periodic noise analysis: the figure is an estimate
VP1 p1 0 0
VP1B p1b 0 {vdd}
VP1E p1e 0 0
VP1EB p1eb 0 {vdd}
VP2 p2 0 {vdd}
VP2B p2b 0 0
VP3 p3 0 0
VP3B p3b 0 {vdd}
VP1I p1i 0 0
VP1IB p1ib 0 {vdd}

* D = 0 (H low, L high): C1a on VREFP, C1b on VREFN (P side), so C1 is at AC ground
VSH sh 0 0
VSHB shb 0 {vdd}
VSNH snh 0 {vdd}
VSNHB snhb 0 0
VSL sl 0 {vdd}
VSLB slb 0 0
VSNL snl 0 0
VSNLB snlb 0 {vdd}

*==== DUT ===================================================================================
XBIAS iref vbp vbpc vbnc vcmb vcmi ibh ibl vdd 0 midrac_bias
* the comparators' bias diodes
XDH ibh ibh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDL ibl ibl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the drawn core (op-amp, CMFB, MDAC and their wiring) as one cell
XCORE vinp vinn outp outn oap oan bp bn vrefp vrefn vcmi vbp vbpc vbnc vcmb
+ p1 p1b p1e p1eb p2 p2b p3 p3b p1i p1ib sh shb snh snhb sl slb snl snlb vdd 0 midrac_core

* zero-volt sources between the op-amp's pins and the network: the .noise input (its
* input-referred figure is not used)
VZP outp oap dc 0 ac 1
VZN outn oan 0

* sample-bus load in phase 2: the bus wire and the comparators' open input gates, whose far
* sides sit on the threshold references in phase 2
CW_BP bp 0 30f
CW_BN bn 0 30f
XSHPN bp 0 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSHPP bp vdd vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSHNN bn 0 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSHNP bn vdd vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSLPN bp 0 vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSLPP bp vdd vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSLNN bn 0 vrefn 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSLNP bn vdd vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Set the floating nodes for DC only, through 1e13 H paths from noiseless ideal sources: X by a
* unity DC loop on the differential output, CMC by the CMFB's charge balance. The paths are open
* above a fraction of a hertz, so they add no noise and no loop in the band.
BXP xpdc 0 V = v(vcmi) + (v(outp)-v(outn))/2
BXN xndc 0 V = v(vcmi) - (v(outp)-v(outn))/2
LXP xpdc xcore.xp {lbig}
LXN xndc xcore.xn {lbig}
BCM cmcdc 0 V = v(vcmb) + (v(outp)+v(outn))/2 - (v(vrefp)+v(vrefn))/2
LCM cmcdc xcore.cmc {lbig}

* one unit capacitor, top plate driven: its value at this corner for the kT/C part
VCU cu 0 dc 0 ac 0
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* the corner's temperature, read at the operating point
BTK tk 0 V = temper + 273.15
RTK tk 0 1meg

.nodeset v(outp)=0.8 v(outn)=0.8 v(oap)=0.8 v(oan)=0.8 v(xcore.xp)=0.4 v(xcore.xn)=0.4 v(xcore.cmc)=0.8

*==== Measures ==============================================================================
* (in the control block)

*==== Probe =================================================================================
* (nothing restricted: a .save line leaves the noise analysis no data)

*==== control ===============================================================================
.control
set num_threads=1
set inner_nets = ( xcore.xp xcore.xn xcore.cmc )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control

* operating point
op
let out_cm_v = (v(outp)+v(outn))/2
let x_cm_v = (v(xcore.xp)+v(xcore.xn))/2
let tk = v(tk)
print out_cm_v x_cm_v
let temp_c = tk - 273.15
print temp_c

* unit capacitor at 1 MHz
alter vcu acmag = 1
ac lin 1 1meg 1meg
let cunit_ff = 1e15*mag(i(vcu))/(2*pi*1e6)
alter vcu acmag = 0

* differential output noise over the band
noise v(outp,outn) vzp dec 20 $&fstart $&fstop
setplot noise1
* spectral densities at three frequencies (20 points a decade from fstart)
let nf = 20*log10(1e3/fstart)
let out_density_1khz_nv = 1e9*onoise_spectrum[nf]
let nf = 20*log10(1e6/fstart)
let out_density_1mhz_nv = 1e9*onoise_spectrum[nf]
let nf = 20*log10(1e8/fstart)
let out_density_100mhz_nv = 1e9*onoise_spectrum[nf]
print out_density_1khz_nv out_density_1mhz_nv out_density_100mhz_nv
setplot noise2
let out_noise_mv = 1e3*onoise_total

* refer to the input, add kT/C of C1 + C2 (4 units) on each side
let kboltz = 1.380649e-23
let opamp_in_mv = out_noise_mv/2
let csample = 4e-15*ac1.cunit_ff
let ktc_in_mv = 1e3*sqrt(2*kboltz*op1.tk/csample)
let in_noise_mv = sqrt(opamp_in_mv^2 + ktc_in_mv^2)
let cunit_ff = ac1.cunit_ff
print cunit_ff out_noise_mv opamp_in_mv ktc_in_mv in_noise_mv
.endc

.end

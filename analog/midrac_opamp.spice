* Two-stage fully differential op-amp
.subckt midrac_opamp INP INN OUTP OUTN CMC RST RSTB VBP VBPC VBNC VDD VSS
* Devices are unit cells (nf = 1) repeated with m and mult, so that mirrors and pairs scale exactly.
* Junctions per unit: ad = as = 0.29 um x W, pd = ps = 2 (W + 0.29 um).

*---- first stage -------------------------------------------------------------------------
* tail: 21 units of the 10 uA bias reference (W/L = 5/0.5, the same unit): 0.22 mA at tt; the
* 21st unit balances MNC at the current of its VCMB replica (output CM on 0.8 V within mV);
* Vsd 0.33 V at ss_cold 1.62 V against Vdsat 0.15 V (no room for a cascode)
XMPT S VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=21 m=21
* input pair, lvt for headroom (a 1.8 V pfet's Vsg ~1.25 V at ss_cold would put S above VDD);
* body on VDD: the body effect lifts S by ~0.1 V, room the cascode needs at tt/ff where the
* lvt Vt is low, and it costs the tail only at ss_cold, where Vt is high anyway;
* W/L = 36 x 5 / 1: L = 1 raises Vsg and with it S, room that the PMOS cascode needs at ff,
* 85 C, 1.62 V (A0 at the swing ends 57 -> 66 dB, opamp_ac); 180 um2 a side for offset
* (phase-2 output offset sigma 3.1 -> 1.2 mV, opamp_ac op point with mismatch, tt, 40 seeds)
XMP1 DN INP S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=36 m=36
XMP2 DP INN S VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=36 m=36
* PMOS cascodes, lvt (their gate VBPC ~0.33 V; a 1.8 V pfet would need a negative gate);
* body on own source (no body effect); W = 30 x 5 um (0.7 uA/um) for Vdsat 0.13-0.14 V in
* the ~0.53 V that S - GN leaves for input and cascode at ss_hot; L = 0.5 for ro
XMP3 GN VBPC DN DN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=30 m=30
XMP4 GP VBPC DP DP sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=30 m=30
* NMOS cascodes: gm 1.1-1.6 mS keeps the Ahuja node KN/KP low-impedance (pole > 2 GHz)
XMN3 GN VBNC KN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
XMN4 GP VBNC KP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=2 m=2
* sinks: 0.11 mA each, 10 units of MND's 6.4/2 (ratio 10:5 to MND); Vdsat 0.12-0.18 V with
* Vds 0.19-0.29 V set by VBNC, so W/L stays 3.2; 4x the area of 3.2/1 halves their threshold
* mismatch: their share of the residue offset variance 33 % -> 11 % (core_residue, schematic,
* 20 seeds); the VBN1 pole that their gates load is kept clear of the CM loop (below)
XMN1 KN VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 mult=10 m=10
XMN2 KP VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 mult=10 m=10

*---- CMFB inverting branch ---------------------------------------------------------------
* One loop sets both stages: output CM up, CMC up, VBN1 down, sinks weaker, GP/GN up, outputs down
* fixed 6 units of the PMOS reference (66 uA at tt) split between MNC (11 uA, gate CMC) and
* the diode MND (55 uA, 5 units, sets VBN1 for the sinks). CM gain into each first-stage node:
* gm(MNC) x 10/5. The VBN1 pole gm(MND)/C(VBN1), 56 MHz at tt with 1.8 pF of gate on VBN1,
* stays above the CM crossover, which the CMFB's 0.65 pF from CMC to VSS holds at 7-18 MHz
* (CM margin 64-78 deg, opamp_ac, four corners). MNC stays on the unit 3.2/1 that VCMB
* replicates, not the sinks' (output CM 0.787-0.807 V, opamp_ac, four corners).
XMPM VBN1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=6 m=6
XMNC VBN1 CMC VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=1 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 mult=1 m=1
* MND's drain is held by its own cascode MNDC (gate VBNC, W 5 um = 0.5 x the sinks' cascode,
* the same density) at the sinks' drain level, so the 10:5 ratio holds without channel-length
* error (an uncascoded MND, at Vds = Vgs, left the output CM 18 mV low)
XMNDC VBN1 VBNC KD VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMND KD VBN1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 mult=5 m=5

*---- second stage ------------------------------------------------------------------------
* NMOS common source, lvt, W/L = 34 x 5 / 0.35 at 1.7 uA/um: Vgs 0.56 V (0.62 V ss_cold) is
* the first-stage output level GN/GP, low enough to leave both first-stage PMOS saturated;
* gm 4.7-6.6 mS; L = 0.35 (not 0.25) for ro: +4 dB of A0 at the swing ends
XMN5 OUTN GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=34 m=34
XMN6 OUTP GP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=34 m=34
* loads: 26 units of the reference (0.28 mA: their Vsd ~1 V against the reference's 0.3 V adds
* ~9 %); Vdsat 0.15-0.19 V, in saturation up to OUT = 1.2 V at 1.62 V
XMP5 OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=26 m=26
XMP6 OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=26 m=26

*---- Ahuja compensation ------------------------------------------------------------------
* Cc = 16 x 16 um (0.52 pF): GBW 270 MHz at tt, 216 MHz at ss_hot with the phase-2 load, so
* that the loop crosses at >= 66 MHz there (76 MHz, opamp_ac); bottom plate (substrate
* parasitic) on the output, which is driven, not on the cascode node
XCCN KN OUTN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCP KP OUTP sky130_fd_pr__cap_mim_m3_1 w=16 l=16

*---- reset (P3): short outputs and first-stage outputs --------------------------------
* No internal node saturates in reset, and the CM loop keeps running through it
* output TG: <= 1 kohm over 0.4-1.2 V at ss_cold 1.62 V (lvt Vt + |Vt| leave mid-rail weakest);
* it discharges a 0.8 V differential output within the 24 ns of P3 (tau ~ 1 kohm x 1.3 pF / 2)
XMRON OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMROP OUTP RSTB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* first-stage TG: GP/GN sit at ~0.6 V, where the NMOS half conducts well
XMRGN GP RST GN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRGP GP RSTB GN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

*---- wire loads (no layout yet) -----------------------------------------------------------
Cw_s S VSS 10f ; wire load estimate
Cw_dn DN VSS 5f ; wire load estimate
Cw_dp DP VSS 5f ; wire load estimate
Cw_gn GN VSS 10f ; wire load estimate
Cw_gp GP VSS 10f ; wire load estimate
Cw_kn KN VSS 5f ; wire load estimate
Cw_kp KP VSS 5f ; wire load estimate
Cw_vbn1 VBN1 VSS 10f ; wire load estimate
* (OUTP, OUTN are held by midrac_core, which carries their wire load)
.ends midrac_opamp

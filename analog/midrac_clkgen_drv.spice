* midrac_clkgen_drv: phase-line driver of the clock generator (a true and a complement output)
*

* Line driver: from N (low while the phase is active) to the true line P (three stages,
* taper ~3.3) and to the complement PB (two stages; the first stage is made small so that the
* two paths have the same delay and P and PB cross within ~0.15 ns).
* Sizes per line scale with its load: last stage wn = 2.8 um, wp = 8.8 um per 100 fF
* (ss: 10-90 % edge ~0.25 ns; wp/wn ~3 balances rise and fall at ss_cold).
.subckt midrac_clkgen_drv N P PB VDD VSS wn3=2.8 wp3=8.8 kj=7.6
XI1 N  A1 VDD VSS midrac_clkgen_inv wn={max(wn3/11,0.42)} wp={max(wp3/11,0.42)}
XI2 A1 A2 VDD VSS midrac_clkgen_inv wn={max(wn3/3.3,0.42)} wp={max(wp3/3.3,0.42)}
XI3 A2 P  VDD VSS midrac_clkgen_inv wn={wn3} wp={wp3}
XJ1 N  B1 VDD VSS midrac_clkgen_inv wn={max(wn3/kj,0.42)} wp={max(wp3/kj,0.42)}
XJ2 B1 PB VDD VSS midrac_clkgen_inv wn={wn3} wp={wp3}
.ends midrac_clkgen_drv

* Clock generator line driver

* From N (low while the phase is active) to P through three stages (taper ~3.3) and to PB through two.
* Last stage wn3/wp3 per line: 2.8/8.8 um per 100 fF of load, for ~0.25 ns edges at ss
.subckt midrac_clkgen_drv N P PB VDD VSS wn3=2.8 wp3=8.8 kj=7.6
XI1 N  A1 VDD VSS midrac_clkgen_inv wn={max(wn3/11,0.42)} wp={max(wp3/11,0.42)}
XI2 A1 A2 VDD VSS midrac_clkgen_inv wn={max(wn3/3.3,0.42)} wp={max(wp3/3.3,0.42)}
XI3 A2 P  VDD VSS midrac_clkgen_inv wn={wn3} wp={wp3} ; wp/wn ~3 balances rise and fall at ss_cold
* Small first stage kj: PB's path matches P's delay, and P and PB cross within ~0.15 ns
XJ1 N  B1 VDD VSS midrac_clkgen_inv wn={max(wn3/kj,0.42)} wp={max(wp3/kj,0.42)}
XJ2 B1 PB VDD VSS midrac_clkgen_inv wn={wn3} wp={wp3}
.ends midrac_clkgen_drv

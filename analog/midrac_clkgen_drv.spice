* Clock generator line driver

* From N (low while the phase is active) to P through three stages (taper ~3.3) and to PB through two.
* Last stage wn3/wp3 per line: ~3.1/9.7 um per 100 fF of load (the block's own wiring adds ~10 %),
* for edges <= 0.29 ns at ss
.subckt midrac_clkgen_drv N P PB VDD VSS wn3=3.1 wp3=9.7 kj=6.5
XI1 N  A1 VDD VSS midrac_clkgen_inv wn={max(wn3/11,0.42)} wp={max(wp3/11,0.42)}
XI2 A1 A2 VDD VSS midrac_clkgen_inv wn={max(wn3/3.3,0.42)} wp={max(wp3/3.3,0.42)}
XI3 A2 P  VDD VSS midrac_clkgen_inv wn={wn3} wp={wp3} ; wp/wn ~3 balances rise and fall at ss_cold
* First stage 1/kj of the last: PB's path nearly matches P's delay (P and PB cross within 0.17 ns at
* ss, 0.08 ns at tt) while its last stage still gets a fast enough input
XJ1 N  B1 VDD VSS midrac_clkgen_inv wn={max(wn3/kj,0.42)} wp={max(wp3/kj,0.42)}
XJ2 B1 PB VDD VSS midrac_clkgen_inv wn={wn3} wp={wp3}
* Wiring of the inner nodes grows with the stages' size (extraction of layout/clkgen.tcl)
Cw_a1 A1 VSS {2.4e-15 + 0.5e-15*wn3} ; wire load estimate
Cw_a2 A2 VSS {4.5e-15 + 1.1e-15*wn3} ; wire load estimate
Cw_b1 B1 VSS {4e-15 + 0.95e-15*wn3} ; wire load estimate
.ends midrac_clkgen_drv

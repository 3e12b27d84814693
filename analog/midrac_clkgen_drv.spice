* Clock generator line driver

* From N (low while the phase is active) to P through three stages (taper ~3.3) and to PB through two.
* Last stage per line, P's (wn3/wp3) and PB's (wnb/wpb) each sized for its own line's real load
* (the block's own wiring adds ~10 %), for edges <= 0.3 ns at ss
.subckt midrac_clkgen_drv N P PB VDD VSS wn3=3.1 wp3=9.7 wnb=3.1 wpb=9.7 kj=6.5
XI1 N  A1 VDD VSS midrac_clkgen_inv wn={max(wn3/11,0.42)} wp={max(wp3/11,0.42)}
XI2 A1 A2 VDD VSS midrac_clkgen_inv wn={max(wn3/3.3,0.42)} wp={max(wp3/3.3,0.42)}
XI3 A2 P  VDD VSS midrac_clkgen_inv wn={wn3} wp={wp3}
* First stage 1/kj of PB's last: PB's path nearly matches P's delay while its last stage still
* gets a fast enough input
XJ1 N  B1 VDD VSS midrac_clkgen_inv wn={max(wnb/kj,0.42)} wp={max(wpb/kj,0.42)}
XJ2 B1 PB VDD VSS midrac_clkgen_inv wn={wnb} wp={wpb}
* Wiring of the inner nodes grows with the stages' size (extraction of layout/clkgen.tcl)
Cw_a1 A1 VSS {2.4e-15 + 0.5e-15*wn3} ; wire load estimate
Cw_a2 A2 VSS {4.5e-15 + 1.1e-15*wn3} ; wire load estimate
Cw_b1 B1 VSS {4e-15 + 0.95e-15*wnb} ; wire load estimate
.ends midrac_clkgen_drv

* Clock generator NOR2

* NOR2: A next to the output, B next to VDD.
.subckt midrac_clkgen_nor2 A B Y VDD VSS wn=0.42 wp=1.68
* Junctions of one finger: ad = as = 0.29 W, pd = ps = 2 (W + 0.29); L minimum for speed
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
XMPA Y A PS VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
XMPB PS B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
Cw_ps PS VSS 5f ; wire load estimate
.ends midrac_clkgen_nor2

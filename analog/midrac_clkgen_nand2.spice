* Clock generator NAND2

* NAND2: A next to the output, B next to VSS (B is the static or tied input where one is).
.subckt midrac_clkgen_nand2 A B Y VDD VSS wn=0.84 wp=0.84
* Junctions of one finger: ad = as = 0.29 W, pd = ps = 2 (W + 0.29); L minimum for speed
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
Cw_ns NS VSS 5f ; wire load estimate
.ends midrac_clkgen_nand2

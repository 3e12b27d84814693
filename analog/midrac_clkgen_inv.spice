* Clock generator inverter

.subckt midrac_clkgen_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
* Junctions of one finger: ad = as = 0.29 W, pd = ps = 2 (W + 0.29); L minimum for speed
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
.ends midrac_clkgen_inv

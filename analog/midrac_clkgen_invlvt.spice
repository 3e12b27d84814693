* Clock generator low-Vt inverter

* Detector inverter on the RC nodes: low-Vt devices keep overdrive at the trip point at ss_cold
* (there Vtn + |Vtp| of the 1.8 V devices is ~VDD, and a slow ramp would add ~0.7 ns of lag).
.subckt midrac_clkgen_invlvt A Y VDD VSS wn=0.42 wp=1
* Junctions of one finger: ad = as = 0.29 W, pd = ps = 2 (W + 0.29)
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; W from the instance, sized there with its reason in midrac_clkgen
.ends midrac_clkgen_invlvt

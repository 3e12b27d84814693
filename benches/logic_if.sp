* Logic at its kit-cell boundary

* ==== Include ====
* The cell is included through $ROOT so that its d_cosim model line finds the compiled logic,
* $ROOT/build/logic/midrac_logic_cosim.vvp (make logic); sky130_fd_sc_hd__buf_2 comes from the
* configuration's cell list.
.include $ROOT/analog/midrac_logic_if.spice

* ==== Options ====
.option method=gear

* ==== Parameters ====
.param tclk = 50n                ; 20 MHz; CLK's rising 50 % points at 0.5 ns + k tclk
.param tedge = 1n
.param trel = 210.5n             ; RST_N release: CLK high, 10 ns after its rising edge (window 2..20 ns)
* Decisions of five conversions (ideal 1.5-bit cyclic, thresholds +-Vref/4, Vref = 0.8 V):
*   vin = +0.3 V -> 43, -0.8 V -> 0, +0.8 V -> 62, -0.2013 V -> 23, 0 V -> 31.
* Cycle 1's phase 2 of the first conversion starts at the falling edge at 325.5 ns (the release is
* sampled at 225.5 ns, the synchroniser lets go at 275.5 ns); H, L change 2.5 ns after each falling
* edge (strobe at P1C's fall + 2 ns), as the sub-ADC's SR outputs do.

* ==== Force ====
VDDS vdds 0 {vdd}
RDD vdds vdd 1
VCLK clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLK clks clk 50
VRST rsts 0 pwl(0 0 {trel-0.5n} 0 {trel+0.5n} {vdd})
RRST rsts rst_n 50
VTST tsts 0 0
RTST tsts test 50
* comparator stand-ins, through kit cells as the sub-ADC's outputs would be
VHS hs 0 pwl(0n 0 328n 0 328.2n {vdd} 378n {vdd} 378.2n 0 428n 0 428.2n {vdd} 478n {vdd} 478.2n 0
+ 828n 0 828.2n {vdd} 1078n {vdd} 1078.2n 0 1128n 0 1128.2n {vdd} 1178n {vdd} 1178.2n 0)
VLS ls 0 pwl(0n 0 328n 0 328.2n {vdd} 378n {vdd} 378.2n 0 428n 0 428.2n {vdd} 578n {vdd} 578.2n 0
+ 828n 0 828.2n {vdd} 1078n {vdd} 1078.2n 0 1128n 0 1128.2n {vdd})
XHB hs 0 0 vdd vdd h sky130_fd_sc_hd__buf_2
XLB ls 0 0 vdd vdd l sky130_fd_sc_hd__buf_2

* ==== DUT ====
XDUT clk rst_n test h l first d5 d4 d3 d2 d1 d0 dvalid vdd 0 midrac_logic_if
CLF first 0 20f                  ; clock generator's FIRST input and wire
CL5 d5 0 50f
CL4 d4 0 50f
CL3 d3 0 50f
CL2 d2 0 50f
CL1 d1 0 50f
CL0 d0 0 50f
CLV dvalid 0 50f

* ==== Measures ====
* in the control block: DVALID rises, each code read 10 ns after its DVALID rises

* ==== Probe ====
.save v(vdds) i(vdds) v(clk) v(first) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid)

* ==== control ====
.control
set num_threads=1
* XSPICE devices make ngspice drop trtol to 1; 7, its usual value, halves the run with the same
* codes (convert tt and ff_cold, startup tt; mismatch samples 1-3 within 0.012 mV of residue)
set xtrtol=7
tran 50p 1620n
let vd = v(vdds)[0]
let vh = 0.5*vd
let vlo = 0.3*vd
let vhi = 0.7*vd
let ns = 1e-9
* rising edges of DVALID and of FIRST over the whole run (none may come before the first whole conversion)
let np = length(time)
let dv = v(dvalid) gt vh
let dvalid_count = mean(dv[1,np-1] gt dv[0,np-2]) * (np - 1)
let fs = v(first) gt vh
let first_rises = mean(fs[1,np-1] gt fs[0,np-2]) * (np - 1)
* a decoder's reading: every output bit at 10 ns after each DVALID rise and at the operating
* point must be below 0.3 VDD or above 0.7 VDD (R3); dout_midlevel counts those that are not
let mid = 0
foreach bit first d5 d4 d3 d2 d1 d0 dvalid
  let mid = mid + ((v($bit)[0] gt vlo) * (v($bit)[0] lt vhi))
end
* each code, 10 ns after its DVALID rises
let codes = 0*vector(5)
let kk = 1
while kk le 5
  meas tran tdv when v(dvalid)=$&vh rise=$&kk > /dev/null
  let ts = tdv + 10*ns
  let cd = 0
  let w = 32
  foreach bit d5 d4 d3 d2 d1 d0
    meas tran vb find v($bit) at=$&ts > /dev/null
    let cd = cd + w * (vb gt vh)
    let mid = mid + (vb gt vlo) * (vb lt vhi)
    let w = w / 2
  end
  let codes[kk-1] = cd
  let kk = kk + 1
end
let code1 = codes[0]
let code2 = codes[1]
let code3 = codes[2]
let code4 = codes[3]
let code5 = codes[4]
* FIRST after the CLK pin's fall, at the first FIRST rise (cycle 5 of the first conversion)
* (the CLK pin falls at 525.5 ns there; DVALID follows the rising edge at 550.5 ns)
meas tran tfr when v(first)=$&vh rise=1 > /dev/null
let first_after_clk_ns = (tfr - 525.5*ns)/ns
meas tran tdv1 when v(dvalid)=$&vh rise=1 > /dev/null
let dvalid_after_clk_ns = (tdv1 - 550.5*ns)/ns
meas tran idd avg i(vdds) from=300n to=1550n > /dev/null
let idd_ua = -idd*1e6
let dout_midlevel = mid
let first_at_op = v(first)[0] gt vh
let dout_at_op = 0
foreach bit d5 d4 d3 d2 d1 d0 dvalid
  let dout_at_op = dout_at_op + (v($bit)[0] gt vh)
end
* codes against the five conversions' ideal codes (Parameters)
let code_errors = (code1 ne 43) + (code2 ne 0) + (code3 ne 62) + (code4 ne 23) + (code5 ne 31)
print dvalid_count first_rises code1 code2 code3 code4 code5 code_errors
print first_after_clk_ns dvalid_after_clk_ns dout_midlevel first_at_op dout_at_op idd_ua
.endc
.end

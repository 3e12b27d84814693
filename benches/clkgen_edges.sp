* Clock generator edges

* ==== Include ====
* The clock generator (its extraction, the drawn cell) and the kit cell sky130_fd_sc_hd__buf_2 come
* from the configuration's cell list

* ==== Options ====
.option method=gear

* ==== Parameters ====
.param tclk = 50n                 ; 20 MHz
.param tedge = 1n                 ; CLK edges at the pin source
.param tfirst = 0.7n              ; FIRST source edge after the CLK pin's fall; the kit cell adds ~0.2 ns

* ==== Force ====
* supply through 1 ohm; the FIRST kit cell has its own supply so that idd is the clock generator's
VDDS vdds 0 {vdd}
RDD vdds vdd 1
VDDL vddl 0 {vdd}
* CLK through 50 ohm with 1 ns edges: low at the operating point, rising 50 % point at 0.5 ns
VCLK clks 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2-tedge} {tclk})
RCLK clks clk 50
* FIRST as the logic drives it: high from the CLK fall that starts cycle 5's phase 2 to the one that
* starts cycle 1's phase 2 (one conversion = 5 cycles); cycle 1 is [0, 50 ns)
VFS firsts 0 pulse({vdd} 0 {tclk/2+tedge/2+tfirst-0.1n} 0.2n 0.2n {4*tclk-0.2n} {5*tclk})
XFB firsts 0 0 vddl vddl first sky130_fd_sc_hd__buf_2

* ==== DUT ====
XDUT clk first clko p1 p1b p1e p1eb p1c p1cb p2 p2b p3 p3b p1i p1ib vdd 0 midrac_clkgen
* Loads: each line's load in the drawn converter as one MIM (top plate on the line). A line's load
* is the charge that it takes between its own 10 % and 90 % crossings over 0.8 vdd, the largest of
* its edges, in a 565 ns transient of midrac_analog with every block extracted (the core's and the
* sub-ADC's wiring and switch gates, the routes' estimates), each clock-generator pin through a 0 V
* source and a 0.33 V input. Each MIM is the largest load of tt, ss_hot, ss_cold and ff_cold (fF, in
* that order beside it). The loads move by up to 9 % over the corners (14 % on the light P1E and
* P1IB), the kit's MIM by about +14 % at ss and -13 % at ff: so the bench is heavier than the
* converter at the slow corners (slowest edges, largest gap) and lighter at ff (least gap).
XL1   p1   0 sky130_fd_pr__cap_mim_m3_1 w=10.7 l=10.7 ; 235 fF: 224 219 215 231
XL1B  p1b  0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15     ; 460 fF: 444 453 416 434
XL2   p2   0 sky130_fd_pr__cap_mim_m3_1 w=12.9 l=12.9 ; 341 fF: 332 324 322 339
XL2B  p2b  0 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 ; 271 fF: 267 268 267 270
XLE   p1e  0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3   ; 40 fF: 37 35 34 38
XLEB  p1eb 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2   ; 3.6 fF: 3.6 3.5 3.5 3.6 (route only)
XLC   p1c  0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6   ; 153 fF: 148 142 144 153
XLCB  p1cb 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6   ; 6 fF: 5.5 5.4 5.4 5.5 (route only)
XL3   p3   0 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6   ; 190 fF: 183 178 176 186
XL3B  p3b  0 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6   ; 190 fF: 184 190 178 180
XLI   p1i  0 sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6   ; 45 fF: 44 43 42 44
XLIB  p1ib 0 sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9   ; 73 fF: 69 72 64 66
CLO clko 0 10f                                       ; kit-cell input and wire at the logic boundary

* ==== Measures ====
* in the control block: per CLK edge, 50 % crossings at the switch gates (the loaded lines)

* ==== Probe ====
.save v(vdds) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p1c) v(p1cb) v(p2) v(p2b) v(p3) v(p3b)
+ v(p1i) v(p1ib) v(xdut.firstl) i(vdds)

* ==== control ====
.control
set num_threads=1
set inner_nets = ( xdut.firstl )
.endc
.include $ROOT/benches/common/inner_nets.ctl
.control
tran 20p 500n
let vd = v(vdds)[0]
let vh = 0.5*vd
let vlo = 0.1*vd
let vhi = 0.9*vd
let ns = 1e-9
let nf = 10
let nr = 9
* one entry per CLK edge: falling edges 1..10, rising edges 2..10
let gapf = vector(nf)
let gapr = vector(nr)
let leads = vector(nf)
let e2p = vector(nf)
let p1cd = vector(nf)
let p2fd = vector(nr)
let skf = vector(nf)
let skr = vector(nr)
let okall = 1
* ---- falling CLK edges: P1C < P1E < P1 (and P3 or P1I) < P2
let idx = 0
while idx < nf
  let kk = idx + 1
  meas tran tck when v(clk)=$&vh fall=$&kk > /dev/null
  let tdn = tck - 0.2*ns
  meas tran tpc when v(p1c)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran tpe when v(p1e)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran tp1 when v(p1)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran tp2 when v(p2)=$&vh rise=1 td=$&tdn > /dev/null
  meas tran tpcb when v(p1cb)=$&vh rise=1 td=$&tdn > /dev/null
  meas tran tpeb when v(p1eb)=$&vh rise=1 td=$&tdn > /dev/null
  meas tran tp1b when v(p1b)=$&vh rise=1 td=$&tdn > /dev/null
  meas tran tp2b when v(p2b)=$&vh fall=1 td=$&tdn > /dev/null
  * the gated line active in this cycle: P3 or P1I, read 5 ns before the CLK fall
  let tmid = tck - 5*ns
  meas tran v3mid find v(p3) at=$&tmid > /dev/null
  if v3mid gt vh
    meas tran tpx when v(p3)=$&vh fall=1 td=$&tdn > /dev/null
    meas tran tpxb when v(p3b)=$&vh rise=1 td=$&tdn > /dev/null
  else
    meas tran tpx when v(p1i)=$&vh fall=1 td=$&tdn > /dev/null
    meas tran tpxb when v(p1ib)=$&vh rise=1 td=$&tdn > /dev/null
  end
  let tlast = tp1
  if tpx gt tlast
    let tlast = tpx
  end
  let tearly = tp1
  if tpx lt tearly
    let tearly = tpx
  end
  if tpc ge tpe
    let okall = 0
  end
  if tpe ge tearly
    let okall = 0
  end
  if tlast ge tp2
    let okall = 0
  end
  let gapf[idx] = tp2 - tlast
  let leads[idx] = tpe - tpc
  let e2p[idx] = tearly - tpe
  let p1cd[idx] = tpc - tck
  let sk = vector(5)
  let sk[0] = abs(tpcb - tpc)
  let sk[1] = abs(tpeb - tpe)
  let sk[2] = abs(tp1b - tp1)
  let sk[3] = abs(tp2b - tp2)
  let sk[4] = abs(tpxb - tpx)
  let skf[idx] = vecmax(sk)
  let idx = idx + 1
end
* ---- rising CLK edges: P2 falls, then the whole P1 family rises
let idx = 0
while idx < nr
  let kk = idx + 2
  meas tran tck when v(clk)=$&vh rise=$&kk > /dev/null
  let tdn = tck - 0.2*ns
  meas tran tp2 when v(p2)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran tp2b when v(p2b)=$&vh rise=1 td=$&tdn > /dev/null
  meas tran tpc when v(p1c)=$&vh rise=1 td=$&tdn > /dev/null
  meas tran tpe when v(p1e)=$&vh rise=1 td=$&tdn > /dev/null
  meas tran tp1 when v(p1)=$&vh rise=1 td=$&tdn > /dev/null
  meas tran tpcb when v(p1cb)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran tpeb when v(p1eb)=$&vh fall=1 td=$&tdn > /dev/null
  meas tran tp1b when v(p1b)=$&vh fall=1 td=$&tdn > /dev/null
  let tmid = tck + 15*ns
  meas tran v3mid find v(p3) at=$&tmid > /dev/null
  if v3mid gt vh
    meas tran tpx when v(p3)=$&vh rise=1 td=$&tdn > /dev/null
    meas tran tpxb when v(p3b)=$&vh fall=1 td=$&tdn > /dev/null
  else
    meas tran tpx when v(p1i)=$&vh rise=1 td=$&tdn > /dev/null
    meas tran tpxb when v(p1ib)=$&vh fall=1 td=$&tdn > /dev/null
  end
  let tfam = vector(4)
  let tfam[0] = tpc
  let tfam[1] = tpe
  let tfam[2] = tp1
  let tfam[3] = tpx
  if vecmin(tfam) le tp2
    let okall = 0
  end
  let gapr[idx] = vecmin(tfam) - tp2
  let p2fd[idx] = tp2 - tck
  let sk = vector(5)
  let sk[0] = abs(tpcb - tpc)
  let sk[1] = abs(tpeb - tpe)
  let sk[2] = abs(tp1b - tp1)
  let sk[3] = abs(tp2b - tp2)
  let sk[4] = abs(tpxb - tpx)
  let skr[idx] = vecmax(sk)
  let idx = idx + 1
end
* ---- phase widths, 50 % to 50 %: P1, P1E, P1I, P3, P2 (P1C ends at the strobe, ~4 ns earlier by design)
let wd1 = vector(30)
let idx = 0
while idx < 10
  let kk = idx + 1
  meas tran wf when v(p1)=$&vh fall=$&kk > /dev/null
  meas tran wr when v(p1)=$&vh rise=$&kk > /dev/null
  let wd1[idx] = wf - wr
  meas tran wf when v(p1e)=$&vh fall=$&kk > /dev/null
  meas tran wr when v(p1e)=$&vh rise=$&kk > /dev/null
  let jj = idx + 10
  let wd1[jj] = wf - wr
  let idx = idx + 1
end
let idx = 0
while idx < 8
  let kk = idx + 1
  meas tran wf when v(p1i)=$&vh fall=$&kk > /dev/null
  meas tran wr when v(p1i)=$&vh rise=$&kk > /dev/null
  let jj = idx + 20
  let wd1[jj] = wf - wr
  let idx = idx + 1
end
let idx = 0
while idx < 2
  let kk = idx + 1
  meas tran wf when v(p3)=$&vh fall=$&kk > /dev/null
  meas tran wr when v(p3)=$&vh rise=$&kk > /dev/null
  let jj = idx + 28
  let wd1[jj] = wf - wr
  let idx = idx + 1
end
let wd2 = vector(9)
let idx = 0
while idx < 9
  let kk = idx + 1
  let kn = idx + 2
  meas tran wf when v(p2)=$&vh fall=$&kn > /dev/null
  meas tran wr when v(p2)=$&vh rise=$&kk > /dev/null
  let wd2[idx] = wf - wr
  let idx = idx + 1
end
* ---- 10-90 % edges of every line (P1I and P3 lines: all their pulses)
let edg = 0*vector(200)
let nedg = 0
let edge_misses = 0
* lines that pulse every period (8 whole pulses in the run), then P3/P3B (2 pulses); a failed
* measure keeps its old value, so each starts from -1 and is counted as a miss if it stays there
foreach line p1 p1b p1e p1eb p1c p1cb p2 p2b p1i p1ib
  let kk = 1
  while kk <= 8
    let er = -1
    let ef = -1
    meas tran er trig v($line) val=$&vlo rise=$&kk targ v($line) val=$&vhi rise=$&kk > /dev/null
    meas tran ef trig v($line) val=$&vhi fall=$&kk targ v($line) val=$&vlo fall=$&kk > /dev/null
    let edge_misses = edge_misses + (er lt 0) + (ef lt 0)
    let edg[nedg] = er
    let nedg = nedg + 1
    let edg[nedg] = ef
    let nedg = nedg + 1
    let kk = kk + 1
  end
end
foreach line p3 p3b
  let kk = 1
  while kk <= 2
    let er = -1
    let ef = -1
    meas tran er trig v($line) val=$&vlo rise=$&kk targ v($line) val=$&vhi rise=$&kk > /dev/null
    meas tran ef trig v($line) val=$&vhi fall=$&kk targ v($line) val=$&vlo fall=$&kk > /dev/null
    let edge_misses = edge_misses + (er lt 0) + (ef lt 0)
    let edg[nedg] = er
    let nedg = nedg + 1
    let edg[nedg] = ef
    let nedg = nedg + 1
    let kk = kk + 1
  end
end
* ---- FIRST_L transitions while P1 is high, sample by sample
let np = length(time)
let fl = v(xdut.firstl) gt vh
let ph = v(p1) gt vh
let fl1 = fl[1,np-1]
let fl0 = fl[0,np-2]
let ph1 = ph[1,np-1]
let ph0 = ph[0,np-2]
let mv = abs(fl1 - fl0) * ((ph1 + ph0) gt 0)
let first_l_moves_in_p1 = mean(mv) * (np - 1)
let first_l_moves = mean(abs(fl1 - fl0)) * (np - 1)
* ---- P3 and P1I pulses over the two conversions (2 and 8 expected)
let pp3 = v(p3) gt vh
let p3_pulses = mean(pp3[1,np-1] gt pp3[0,np-2]) * (np - 1)
let ppi = v(p1i) gt vh
let p1i_pulses = mean(ppi[1,np-1] gt ppi[0,np-2]) * (np - 1)
* ---- supply current over one whole conversion (five periods from the second CLK rise)
meas tran iavg avg i(vdds) from=50.5n to=300.5n > /dev/null
* ---- figures
let gap_min_ns = vecmin(gapf) lt vecmin(gapr)
let gap_min_ns = (vecmin(gapf)*gap_min_ns + vecmin(gapr)*(1 - gap_min_ns))/ns
let gap_max_ns = vecmax(gapf) gt vecmax(gapr)
let gap_max_ns = (vecmax(gapf)*gap_max_ns + vecmax(gapr)*(1 - gap_max_ns))/ns
let gap_fall_min_ns = vecmin(gapf)/ns
let gap_rise_min_ns = vecmin(gapr)/ns
let lead_ns = vecmin(leads)/ns
let lead_max_ns = vecmax(leads)/ns
let p1e_to_p1_ns = vecmin(e2p)/ns
let p1e_to_p1_max_ns = vecmax(e2p)/ns
let p1c_after_clk_min_ns = vecmin(p1cd)/ns
let p1c_after_clk_max_ns = vecmax(p1cd)/ns
let p2_fall_after_clk_ns = vecmax(p2fd)/ns
let phase1_min_ns = vecmin(wd1)/ns
let phase2_min_ns = vecmin(wd2)/ns
let edge_max_ns = vecmax(edg)/ns
let comp_skew_max_ns = vecmax(skf) gt vecmax(skr)
let comp_skew_max_ns = (vecmax(skf)*comp_skew_max_ns + vecmax(skr)*(1 - comp_skew_max_ns))/ns
let order_ok = okall
let idd_ua = -iavg*1e6
print gap_min_ns gap_max_ns gap_fall_min_ns gap_rise_min_ns
print lead_ns lead_max_ns p1e_to_p1_ns p1e_to_p1_max_ns
print p1c_after_clk_min_ns p1c_after_clk_max_ns p2_fall_after_clk_ns
print phase1_min_ns phase2_min_ns edge_max_ns edge_misses comp_skew_max_ns
print first_l_moves_in_p1 first_l_moves order_ok p3_pulses p1i_pulses idd_ua
.endc
.end

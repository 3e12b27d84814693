* Sources and loads around the top cell

* The including deck must set vdd, vdd0, tramp, tclk, tdel and trst, and drive vd_src with the input

* Supply through 1 ohm
VSUP vsup 0 pwl(0 {vdd0} {tramp} {vdd})
RSUP vsup vdd 1
* References through 50 ohm
VRP vrefp_src 0 1.2
RRP vrefp_src vrefp 50
VRN vrefn_src 0 0.4
RRN vrefn_src vrefn 50
* Reference current: 10 uA into the pin from a source of 10 Mohm // 2 pF
IIREF 0 iref 10u
RIREF iref 0 10meg
CIREF iref 0 2p
* Clock: 0-vdd, 50 %, 1 ns edges, through 50 ohm; low at the operating point
VCLK clk_src 0 pulse(0 {vdd} {tdel} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 50
* Reset: low from t = 0, released while CLK is high; test mode off
VRST rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
RRST rst_src rst_n 50
VTST tst_src 0 0
RTST tst_src test 50
* Input: CM 0.8 V, +-vd/2 on each side, through 50 ohm (the deck's vd_src has 1 ns edges)
VCM cm_src 0 0.8
EVP vinp_src cm_src vd_src 0 0.5
EVN vinn_src cm_src vd_src 0 -0.5
RVP vinp_src vinp 50
RVN vinn_src vinn 50
* The converter and its output loads (50 fF each)
XDUT vinp vinn vrefp vrefn iref clk rst_n test d5 d4 d3 d2 d1 d0 dvalid vdd 0 midrac
CL5 d5 0 50f
CL4 d4 0 50f
CL3 d3 0 50f
CL2 d2 0 50f
CL1 d1 0 50f
CL0 d0 0 50f
CLV dvalid 0 50f

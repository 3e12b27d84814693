* Bias generator operating point

*==== Include ===============================================================================
* (models, temperature and the cell midrac_bias come from signoff)

*==== Options ===============================================================================

*==== Parameters ============================================================================
.param vout=0.8

*==== Force =================================================================================
VSUP vsup 0 {vdd}
RSUP vsup vdd 1
IIREF 0 iref 10u
RIREF iref 0 10meg
CIREF iref 0 2p
* Sink IBH and IBL in sources, swept over 0.3-1.2 V below
VH ibh 0 {vout}
VL ibl 0 {vout}

*==== DUT ===================================================================================
* Leave the op-amp bias outputs open: their loads are only capacitance
XBIAS iref vbp vbpc vbnc vcmb vcmi ibh ibl vdd 0 midrac_bias

*==== Measures ==============================================================================
* (in the control block)

*==== Probe =================================================================================
.save v(iref) v(vbp) v(vbpc) v(vbnc) v(vcmb) v(vcmi) v(vdd) i(vsup) i(vh) i(vl)

*==== control ===============================================================================
.control
set num_threads=1
op
let iref_v = v(iref)
let vbp_v = v(vbp)
let vbp_from_vdd_v = v(vdd) - v(vbp)
let vbpc_v = v(vbpc)
let vbnc_v = v(vbnc)
let vcmb_v = v(vcmb)
let vcmi_v = v(vcmi)
let ibh_ua = 1e6*i(vh)
let ibl_ua = 1e6*i(vl)
let idd_bias_ua = -1e6*i(vsup)
print iref_v vbp_v vbp_from_vdd_v vbpc_v vbnc_v vcmb_v vcmi_v ibh_ua ibl_ua idd_bias_ua
* compliance: IBH swept 0.3-1.2 V with IBL at either end
dc VH 0.3 1.2 0.05 VL 0.3 1.2 0.9
let ih = 1e6*i(vh)
let il = 1e6*i(vl)
let ibh_min_ua = vecmin(ih)
let ibh_max_ua = vecmax(ih)
let ibl_min_ua = vecmin(il)
let ibl_max_ua = vecmax(il)
* both comparator currents together
let ib_min_ua = ibh_min_ua
if ibl_min_ua lt ib_min_ua
  let ib_min_ua = ibl_min_ua
end
let ib_max_ua = ibh_max_ua
if ibl_max_ua gt ib_max_ua
  let ib_max_ua = ibl_max_ua
end
print ibh_min_ua ibh_max_ua ibl_min_ua ibl_max_ua ib_min_ua ib_max_ua
.endc

.end

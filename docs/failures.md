# Design failures met, with cause and fix

Each entry: what failed, in which run (bench, corner, schematic unless said), the cause, the fix.

## Clock generator (analog/midrac_clkgen*.spice, benches/clkgen_edges.sp)

- **NMOS below the kit's minimum width.** The first gate cells used NMOS narrower than 0.42 um,
  which the kit's device rules do not allow. Fix: every device at W >= 0.42 um, strengths set by
  the PMOS/NMOS ratio and L instead.
- **Non-overlap gap 0.34 ns at ff_cold** (clkgen_edges, against the plan's 0.5-1.5 ns). Cause: the
  cross-coupled pair's feedback was a single short-L inverter, whose delay falls ~2.2x from ss to ff.
  Fix: four inverters of L = 0.3-0.5 um in each feedback path; gap 0.58 ns at ff_cold, 1.25 ns at
  ss_cold.
- **P1C-to-P1E lead spread too wide over corners.** Cause: the delay line's detectors were
  standard-threshold gates whose trip point moved with process and temperature. Fix: an RC delay line
  with an odd number of inversions between its two sections (the sum of a rising and a falling
  crossing hardly depends on the trip point) and lvt detector gates; lead 3.16-5.83 ns over corners.
- **P1/P3/P1I fell too long after P1E** (the top plates must open first, but the bottom-plate
  tail is sampling error while it lasts). Fix: a matched gate path with a long-L tail delay;
  0.22-0.49 ns over corners.
- **FIRST started at the wrong level.** ngspice's d_cosim holds its outputs at 0 until the logic
  runs, so a FIRST driven straight from the logic started low (not the reset state). Fix: FIRST
  crosses inverted and leaves through a kit sky130_fd_sc_hd__inv_2, so the operating point already
  has FIRST = 1 (analog/midrac_logic_if.spice).

## Op-amp, CMFB, bias (analog/midrac_opamp.spice, midrac_cmfb.spice, midrac_bias.spice)

- **First-stage NMOS cascode starved** (opamp_ac, operating point): VBNC too low left the sinks
  in triode. Fix: VBNC from its own diode branch in midrac_bias, sinks at Vds 0.19-0.29 V.
- **No common-mode control of the first stage** (review case I2): a CMFB that acts on the
  first-stage sinks or tail directly has the wrong sign through the second stage, and one that acts
  on the second stage leaves the first stage's CM to device matching. Fix: the CMFB drives the
  first stage through an inverting, statically biased branch (MNC, MND), one loop setting both
  stages; opamp_settle with 2 uA of imbalance into each first-stage node: first-stage CM moves
  0.13 mV, output CM 6 mV (tt).
- **Mirror ratios off with nf > 1.** Multi-finger devices did not scale with the unit's current
  (shared diffusions change ad/as per finger). Fix: every device is a unit cell (nf = 1) repeated
  with m, so mirrors and pairs scale exactly.
- **PMOS cascode in triode at ss_hot, 1.62 V**: too little of the ~0.53 V between tail and
  first-stage output was left for it. Fix: lvt cascodes, L = 0.5 um, biased by VBPC for that
  headroom.
- **Output CM 18 mV low**: the CMFB branch's diode MND ran at Vds = Vgs while the sinks it copies
  to sat at ~0.25 V (channel-length modulation). Fix: MND gets its own cascode MNDC.
- **Open-loop AC deck's DC servo railed**, and its operating point was not found: the SC nodes
  (X, CMC, C3) have no DC path. Fix: .nodeset starting guesses and 1e13 H bench-only paths from
  the switched circuit's steady-state levels (benches/opamp_ac.sp).
- **Control-block comparisons with `<`/`>`** were taken as redirections by ngspice. Fix: lt/gt.
- **C2 ratio error**: a non-unit MIM for C2 put the gain off 2 by more than the 0.2 % budget
  (capacitor perimeter does not scale with area). Fix: C1, C2, C3 all built of equal 200 fF units.
- **VCMI spread** with a divider of unlike resistors across corners. Fix: a divider of like
  res_high_po units (a ratio, no sheet-resistance corner) from an NMOS diode; +-5 % over corners.
- **VBPC moved with temperature** more than the cascode headroom allowed. Fix: VBPC taken from the
  same divider as VCMI (0.4 x V(VD)), tracking the diode.
- **Op-amp reset too slow** (R6): the output-shorting TG at minimum size left residue of the last
  conversion at the end of P3. Fix: reset TG Wn 12 / Wp 24 um.
- **Common-mode phase margin 56 degrees** (opamp_ac, ff_cold). Fix: 64 fF on the CMFB control node
  CMC, which moves the CM loop's crossover below the DM loop's; CM margin 64.6-67.6 degrees.
- **Power read as the operating point's**: `v(vdd)[0]` in a control block is the value at t = 0.
  Fix: the last value of the vector.

- **Op-amp gain 57.3 dB at the ends of the swing at ff, 85 C, 1.62 V** (opamp_ac at that
  crossing of the specification's ranges; plan: 65 dB). Cause: the first stage's headroom. With
  the input pair's source set by VCMI plus the lvt Vsg, and the first-stage output by the second
  stage's Vgs, S - GN is 0.42 V there; the PMOS cascodes sat at Vsd 0.10 V against Vdsat 0.19 V
  (triode, gds 0.4 mS) and the pair at 0.28 V. Tried, each opamp_ac at the crossing: VBPC tap
  0.4 -> 0.5 of V(VD) alone, 58.6 dB; input pair 20 units, 58.0 dB (a wider pair lowers S); VCMI
  tap 0.6 -> 0.7 with pair 30 x 5/0.75, 67.7 dB, rejected because VCMI would leave its 0.4 V
  +-10 % (row bias_vcmi_max); pair 45 x 5/0.75 at VCMI 0.4 V, 63.3 dB. Fix: input pair
  36 x 5/1 um (the longer channel raises Vsg and so S) with VBPC at 0.5 of V(VD): 66.3 dB at the
  crossing, 75.5-83.7 dB at the four corners, loop crossover 75.5 MHz at ss_hot (row
  c1_gain_low_swing_ff_hot and c1_gain_high_swing_ff_hot keep the crossing in CI).
- **Cycle-1 residue spread 7.8 mV over the 20 mismatch samples** (mismatch bench, tt; review M1:
  4 mV). Cause: the input pair is lvt, whose threshold mismatch slope in the kit is 13.9 mV um
  against 5.9 mV um for the standard pfet, and the op-amp offset reaches the residue times
  (C1 + C2 + Cx)/C2. Attempts, each judged by the op-amp's phase-2 output offset over 40 fixed
  seeds (opamp_ac operating point with mismatch, tt; 3.07 mV before): (1) pair 30 x 5/0.75 and
  sinks 2.4/0.75, 1.43 mV, but the common-mode margin fell to 52.6 deg at ff_cold from the larger
  sink gates on VBN1; MND 5 units with a 6-unit PMOS branch restored it (63-74 deg); (2) pair
  45 x 5/0.75 and sinks 3.2/1, 1.21 mV; (3) pair 36 x 5/1 (for the gain above) and sinks 3.2/1,
  1.19 mV. A larger pair gains little more, because its gate capacitance adds to Cx as fast as
  its offset falls. A standard-threshold pair with its body on S put the tail in triode at
  ss_cold (loop crossover 42 MHz against 66 MHz). Result: 5.57 mV sigma on the extracted core
  (mismatch, tt, 20 fixed seeds, CI run of commit 548eed9), still above 4 mV; the row stays on
  signoff/pending with that figure.
- **opamp_ac void at ff, 85 C, 1.62 V** (crossing run): the loaded op-amp's gain levels off
  above a few hundred MHz on the feed-forward through the compensation capacitors and never
  crossed 0 dB, so the GBW measure failed and the run was void. Fix: GBW from the gain at 10 MHz
  on the single-pole slope.
- **Stability deck lost its phase-2 figures at ff_cold** after the op-amp change: the op-amp's
  0 dB crossing (gbw) no longer fell inside the AC sweep at the phase-2 operating point, and the
  deck withheld its margins when that measure failed. Fix: the deck no longer measures the
  op-amp's GBW (benches/opamp_ac.sp prints it); its rows rest on the loop gains only.

## MDAC and sub-ADC (analog/midrac_mdac.spice, midrac_comp.spice, midrac_dacsel.spice, midrac_cmfb.spice)

- **Residue error 5.6 mV at tt in cycles 2-5** (residue, tt; 1.3 mV in cycle 1), against the 6 mV
  row. Cause: the hold switch YP->X opened on P1, with S1i and the C1 bottom-plate TGs; their
  turn-off kicked the op-amp output by ~15 mV while X was still in the hold loop, and X carried
  ~2 fC of it into phase 2 (~5 mV at the output). Fix: YP->X gated by P1E, so X's charge is fixed
  with the top plates, before the kick: 0.376 mV at tt.
- **CMFB switches too slow at the slow corners** (ron_sweep, ss_cold): minimum-size lvt TGs
  (0.42 / 0.42 um) reached 85 kohm near mid-rail, a 5.9 ns refresh time constant against the
  2.2 ns sampling budget (review R1's failing case for the CMFB). Fix: Wn 1 / Wp 2.4 um,
  14.8 kohm and 1.04 ns at ss_cold; the output CM moves 5 mV with their larger channel charge.
- **The sub-ADC mixed devices and instances** (its select gates beside the two comparators), so
  it could be neither a leaf nor a level. Fix: the gates in their own leaf cell, midrac_dacsel.

## Whole converter (benches/convert.sp, midrac/convert.py)

- **Inputs read 4.7 % large, codes off by one** (convert, tt): midrac.convert read the pin voltage
  at P3's fall, where the switches' edges kick the pins through the 50 ohm source by ~35 mV for a
  fraction of a nanosecond. The converter's codes were right; the reading was not. Fix: the input
  is read 1 ns before P3's fall (pytest test_input_is_read_before_the_sampling_edge_kick);
  max_err_lsb 1 -> 0 at tt.
- **First codes wrong after a short reset** (startup_fast and startup_clock, every analog block
  extracted, commit ecbcc16). With the supply ramped from 0 V in 10 ns and RST_N released 200 ns
  later, the first code was 43 for 36 at tt. With CLK started on the settled supply and released
  after 185 ns, it was 31. In a sweep of the hold, first codes were wrong for holds up to 0.6 us
  after the fast ramp (19 LSB at worst) and up to 285 ns after the clock start
  (docs/records/reset_hold_sweep.md). Cause: the switched-capacitor CMFB leaves
  CMC with no DC path, so the output common mode starts near a rail, and reset does not help,
  because P3 shorts OUTP to OUTN. The converter benches preset the outputs and CMC by .ic, and
  startup counts conversions 2 us after a 1 us ramp, so none read the first code after a short
  reset. Fix: the datasheet states a hold of at least 1.5 us with CLK running, and rows
  reset_hold_fast_ramp and reset_hold_clock_start hold the first three codes at 1.5 us, every
  corner. The circuit is unchanged.

## Benches and sign-off set-up

- **Wire loads counted two or three times**: OUT carried estimates in the op-amp, the MDAC and the
  core; the sample bus, H, L, IBH, IBL, CMC, P1 and P2 in both a block and its parent. Fix: each
  net's estimate once, in the level that holds the net (a port's net is its parent's), with the
  totals kept; the select lines, which had none, got 5 fF each.
- **Benches without the logic copied the top cell's wiring** (residue, tester), and the copies
  drifted from it. Fix: the top's analog part is its own level, midrac_analog, which the top cell
  and those benches instantiate.
- **Residue deck started from a broken operating point**: left to gmin, X sat at ~80 mV and both
  outputs at 0 V, and the output CM took ~1 us to recover, into the counted conversions. Fix:
  .ic presets of X, CMC and the outputs near their cycling levels.
- **Residue read on the edges**: read at the sampling and end-of-phase-2 edges, the edges' own
  steps added ~0.5 mV. Fix: midrac.residue reads 0.5 ns before each edge (pytest covers it).
- **Stability deck's operating point pinned at absolute levels** (R4): the outputs then sat at
  open-loop gain times the transient's microvolt error, 0.2 V off at ff_cold (the deck's own
  10 mV check caught it and printed no margin). Fix: X and CMC returned through DC loops on the
  output's differential and common mode.
- **A 1e13 H path made ngspice's transient diverge** (tens of MV on a test node). Fix: the paths
  are 1e15 ohm and 1 nH during the transient, switched to 1 ohm and 1e13 H only for the AC runs.
- **comp_timing assumed its clock**: ideal phases with a set lead and gap could not show R7 on
  the real clock generator, and a missed crossing printed a window-limited number. Fix: the sub-ADC
  clocked by midrac_clkgen, every crossing and decision checked.
- **ron_sweep swept only the P half** of each cell and two of the eight reference switches, and
  did not check that current flowed through the switch under test. Fix: both halves, every switch,
  each ammeter checked for sign, size and length.
- **clkgen_edges compared line names with `'$line' eq 'p3'`**, which ngspice reads as vector
  names: P3 and P3B were measured for 8 pulses they do not have, and the failed measures kept
  stale values. Fix: separate loops for the lines with 8 pulses and with 2, and each measure
  starts from -1 and is counted (edge_misses, a row) if it stays there.
- **clkgen_edges stopped with "unknown subckt midrac_clkgen"** after the clock generator was split
  into gate cells and levels: the deck still expected the whole generator from the cell list.
  Fix: the deck includes the levels midrac_clkgen_drv and midrac_clkgen above the listed gate cells.
- **Every deck with the sub-ADC stopped with "unknown subckt midrac_dacsel"** (mismatch, 20 of 20
  samples) once the select gates became a leaf cell: the configuration's cell list lacked it.
  Fix: midrac_dacsel in [library] cells and in the tester bench's cell list.
- **Tester bench failed at ff_cold in CI with a "garbled sample line"**: ngspice's stop message
  (stderr, unbuffered) landed inside an echoed sample line (stdout, buffered) of the same log.
  The bench was right to refuse it. Fix: stderr goes to its own file, tester.err.
- **ron_sweep measured YP->X off** after the hold switch moved to P1E: its instance drove P1 high
  and P1E low, so the deck refused the ammeter (no figure, row not measured in CI). Fix: that
  instance drives P1E high too.
- **An earlier tester bench printed max_err_mv = 1000 on a failure**, a number instead of a
  failure. Fix: it prints no figure and exits 1.
- **The tester bench through DOUT cost 312 core-s at tt** against 191 for the bench at the
  sub-ADC on the same 3.5 us: with XSPICE devices in the circuit (the cosimulated logic's bridges)
  ngspice drops trtol from its default 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices").
  Fix: `set xtrtol=7` in the bench's control block, 186 core-s; the bisection's thresholds moved
  by 0.47 mV, one step of its resolution (tester, tt, extracted core).
- **`.option tmax=0.5n` did nothing** in the converter decks, the stability deck and
  core_residue: ngspice has no such option and passes over it without a word (a test RC deck
  took the same 251 points with tmax=0.01n as without it). The largest step was the `tran` output
  step, 0.1 ns. Fix: the dead option is gone, and the converter decks cap the step with `tran`'s
  fourth argument, 0.2 ns (docs/ci-budget.md gives the proof). This was also why the decks with
  the core on its schematic took 6,291 core-s, over the 6,000 that CI was held to before the
  layout (timed signoff run, CI clone of 40ff03b); with the cap they took 4,485 (CI clone of
  2b4b410), and the whole CI with the drawn core 4,840.

- **$ROOT not substituted inside listed cell files**: a level above a leaf cell, listed in the
  configuration, could not include its children. Fix: only leaf cells (devices only) are listed;
  decks .include the levels above them.
- **P3 pulses miscounted** in clkgen_edges, so the R2 check read wrong. Fix: the count was
  rewritten on threshold crossings of the P3 line.
- **Figures not printed as `name = value`** by some decks (vectors printed as tables). Fix: `print`
  of scalars only; measures written to /dev/null.

- **The inner-net check's first form renamed the decks' plots**: it read the checker's answer back
  by loading a raw file, which shifted the numbers ngspice gives the plots that follow, so
  opamp_noise's `setplot noise1` found no plot and its row gave no value (opamp_noise, tt, every
  block extracted). Fix: the check reads the checker's exit status (`$shellstatus`) and loads
  nothing.
- **A CI run red on r1_switch_settling** (CI run of commit bf998a6, every other row met): ron_sweep
  still instantiated the comparator's schematic, which is no longer a listed cell once the sub-ADC
  is drawn ("unknown subckt midrac_comp"). Fix: the deck holds two drawn sub-ADCs, one in each
  phase's state, and reaches the H comparator's switches through their flat nets, with the
  inner-net check (CI run of commit 9581e38, 0.836 at ss_cold as before).

## Drawn core (layout/*.tcl, benches/core_residue.sp)

- **Generated device cells reused across sizes**: the kit's generator gave two devices of
  different sizes one generated cell, which silently changed a device. Fix: every generated cell
  is renamed after its instance (layout/mdac.tcl) or written beside its block (layout/opamp.tcl).
- **core_residue 7.8 mV at tt on the first extraction** (against 6 mV; 2.3 mV on the schematic).
  Cause: not the layout, the bench: the output common mode was still climbing from the operating
  point (0.727 V at the measured conversions), since CMC, a node of capacitors and switches,
  started far from VCMB; at full scale the low output sat at 0.35 V, where the second stage
  leaves saturation, and the op-amp's gain fell to ~52 dB. Fix: CMC and X start at their cycling
  levels and the warm-up is ten periods; 2.2-3.1 mV on the extraction at the four corners.
- **Stability deck's AC operating point 0.8 V off the settled transient** at every corner on the
  merged extraction (op_vs_tran_phi2_mv 789 at tt; no margin printed): with KLU, gmin and source
  stepping failed and ngspice fell back to a wrong point. Fix: the deck uses the default sparse
  solver; the point is within 0.12 mV of the transient at every corner.
- **Mismatch samples' mean offset +5.1 mV** (mismatch, tt, 20 samples, extracted core, CI run of
  commit d11dcb0; cycle-1 residue at +6.25 mV 22.6 mV mean against 12.5 mV). Cause: the bench read
  the residue at P2's falling crossing, inside the edge, which the drawn core's 10 fF from P2 to
  OUTN kicks by ~10 mV; 0.5 ns earlier the same records read 13.0 mV. Fix: midrac.convert reads
  the residue 0.5 ns before the crossing; mean offset +0.21 mV in the next CI run.
- **core_residue failed in signoff/core.toml with "midrac_bias has no layout yet"**: the bias cell,
  listed beside the core, made every run of the row count as not extracted. Fix: the bench
  includes the bias cell's schematic and the configuration lists the core alone.
- **The planted missing via broke the build instead of LVS**: with the fault, `make layout` also
  extracted the core, whose match failed inside make, and signoff counted a failed build as no
  catch. Fix: the fault builds only the GDS (`make build/layout/midrac_core.gds`), which lvs reads.
- **A rebuilt core with ports shorted that the drawing does not short**: after a change to
  layout/mdac.tcl, `make layout` in a folder that held the last build's cells reported BP, BN,
  OUTP and the dummy ring as one net. Cause: Magic loaded the old .mag files as the children of
  the new drawing, and one generated capacitor cell came back at the wrong scale. Fix: the make
  rule deletes build/layout/*.mag before it draws; a clean build of the same source matches.

## Model (model/, midrac/model_*.py) and faults

- **The C2 fault's first drawing shorted C2's bottom plate to the dummy ring**: the extra units
  took the dummies beside C2AP and C2AN in column 0 and 7, and the ring's met4 column over
  column 0 touched the new unit's via strip. Fix: the fault converts the two column-7 dummies
  beside C2AN and C2BP, whose ring joins are met3 only, and leaves column 0 whole; LVS matches
  the patched schematic.
- **Two CI runs red on the planted faults' set-up** (CI runs of commits 65c971a and d429897, every
  row met but the pending M1). First, the corrector fault's patch no longer applied, because the
  corrector's comments had changed under it. Fix: the patch was remade against the corrector as
  it reads. Then the logic bench stopped with $fatal under the fault, and signoff took the exit
  status as a run that gave no value rather than a caught fault. Fix: the Icarus benches print
  their counts and stop with $finish; `make logic-bench` (signoff's bench) runs them, and
  `make logic-test` fails on any non-zero count. The same run refused the M1 row's out_of_reach,
  which must name three record files; they are docs/records/m1_attempt_1.md to _3.md.
- **Test-mode bench read the decisions in a race**: once the bench's own copy of the analog
  part gave way to model/midrac_model.sv, it read H and L at the instant the model drives them, so
  13 test pairs were checked against the previous decisions (make logic-test). Fix: the bench
  reads them 0.5 ns after the model's decision time; 152 pairs, 0 failures.
- **The model bench's first residues off after the operating point**: the first cycle-1 residue
  after the deck's .ic start read 2 mV where 200 mV was due, and the second was 1.4 mV off (model
  bench, tt, extracted core). Cause: the common-mode loop and the held nodes settle from the
  preset levels over the first clocks. Fix: four warm-up samples that the fit does not use.

## Drawn core's coupling (layout/core.tcl, mdac.tcl, cmfb.tcl; midrac/coupling.py)

- **Phase wires beside the outputs.** The MDAC's P3 wire to its right-hand switches ran 1.2 um from
  OUTP's along the whole array (11.2 fF to OUTP, 0.3 fF to OUTN), and P2's ran beside OUTN the same
  way (10.4 fF). Fix: those wires are gone, and P3 and P2 join their other lines in the core's top
  channel (worst phase line 0.114 fF between the halves of a pair, coupling table of the
  extraction).
- **Mid-scale residue offset of +0.8 to +1.25 mV** (core_residue, four corners, extracted core; 0 on
  the schematic). Cause, by a hand estimate from the coupling table: P3 crossed XP's wire but not
  XN's (0.37 against 0.19 fF), and X floats when P3 falls; P2 added 0.05 fF the other way. Both
  mends went in together, so their shares were not simulated apart. Fix: the right-hand phase lines
  span the full height, and XP and XN leave the MDAC at mirrored heights. The offset is now -0.006
  to -0.035 mV (row core_mid_residue, within +-0.3 mV).
- **Magic couples edges up to 8 um apart.** The MDAC's signal columns stood 7 um from the nfet
  phase lines and 12.5 um from the pfet ones, so P3 coupled 0.54 fF more to BN than to BP. Fix: the
  delay-chain lines nearest the signal columns.
- **Unequal spans in the CMFB.** Its OUTP and OUTN columns covered different heights, and its phase
  and reference lines stopped above OUTN's wire, so P1, P1B, P2, P2B and the references saw OUTP
  alone (up to 0.33 fF). Fix: mirrored columns and rows, equal output spans, lines over the full
  height.
- **Top-plate columns at unequal distances.** XP and XN stood 6 and 5 um from P1E (0.06 fF apart).
  Fix: each pair's two halves share one column.

## Drawn sub-ADC (layout/subadc.tcl, analog/midrac_comp.spice)

- **Thresholds of the first drawing +71 and -50 mV off** (benches/subadc_threshold.sp, tt,
  extracted). Cause: GP's exit wire ran 60 um beside CRP's and added 5 fF to CR, and the latch nodes
  differed (OP 18.6 fF, ON 17.6 fF), where 1 fF on OP moves the threshold by 17 mV (schematic). Fix:
  GP's exit inside a VSS line, the cross-coupled gates at the comparator's axis with the crossing
  tracks swapped between rows, and the preamplifier pair in two rows with swapped drain tracks; OP
  and ON now carry 10.7 fF each.
- **A MIM unit extracts 0.71 fF of extra top-to-bottom capacitance** besides its device (12.3 fF), so
  only top-to-bottom routing shifts the CI:CR ratio. Fix: top-plate and bottom-plate tracks in the
  array's channels at least 1 um apart. The thresholds stay 4 to 8 mV low in magnitude.
- **The strobe coupled to CRP of the H comparator only (0.29 fF)**: P1C's join above the array was
  within Magic's 8 um of the channel tracks. Fix: VSS straps the array's width over its top and
  bottom dummy rows.
- **References coupled about 1 fF more to one CI half than the other**: CIP resets to VRB and CIN to
  VRA, so each reference met one half's reset switch alone. Fix: off copies of the CI reset switches
  on the other reference (XBCPN, XBCPP, XBCNN, XBCNP, gates at the rails), and unit orders that keep
  the reference strips off each half's own nets.
- **Overlapping units and DRC errors from integer division**: Tcl's `$l / 2` with l = 1 or 15 gave 0
  or 7. Fix: divide by 2.0. The same slip drew the clock generator's 22 um drivers at 16 um, which
  LVS caught.
- **The first MIM placed at the origin**: the generator's own `box 0 0 0 0` ran after the placement
  box was set. Fix: generate the unit before setting the box.
- **Kickback left at P1E's fall 1.24, 1.28 and 1.02 mV** (comp_timing, tt, ss_cold, ff_cold, the
  whole analog part extracted; row comp_kick_settled, 0.3 mV). Three causes. The bench took its
  reference 0.1 ns before P1C's mid-point, inside the strobe's own edge, which had already moved
  the bus by ~0.9 mV: the reference is now taken 1 ns before the strobe, and the kickback window
  starts there (a stricter figure). With that fixed, 0.61 mV stayed at ss_cold: H coupled 1.45 fF
  to BP and L 0.6 fF to BN on the cell's side lines, and at 1 mV overdrive they switch 1.3 to 2 ns
  before P1E. And the strobe's 2 to 3 mV kick came from the P1C line 1.4 um beside the L
  comparator's CR exit (3.8 fF a half). Fix: the L comparator drawn upside down below the select
  gates, so that the decisions travel a few um, and the bus, P1C, the decisions and IB on inner
  columns at least 9 um apart; 0.007 to 0.057 mV, kickback 0.4 to 0.8 mV.
- **Phase-2 margin 55.6 deg at ss_cold** (stability, against 55; 58.3 with the sub-ADC on its
  schematic). Cause: the bus ran 240 um to pins at the bottom edge, 1.4 um from VDD and beside the
  bias and reference tracks, 63.7 fF a half, which the op-amp drives in phase 2 through S2f. Fix: a
  184 um inner column beside the outermost input switches, 32 fF a half; 56.6 deg.
- **Strobe to decision 4.62 ns at ss_cold extracted** (about 2 ns on the schematic). Cause: 2.8 fF
  between OP and ON, and 47 fF on H and HB. Fix: shorter H and HB, OP and ON wires 2 um apart, the
  cross-coupled NMOS at W 2 and the output buffers doubled; 3.81 ns (CI run of commit 9581e38).

## Drawn clock generator and bias (layout/clkgen.tcl, bias.tcl)

- **Extracted wiring doubled the non-overlap gap** (clkgen_edges, extracted: 0.83 to 1.8 ns at tt,
  2.9 ns at ss_cold). Cause: each feedback node carried 4 to 5 fF of wiring and input-to-output
  coupling on gates sized for about 1 fF. Fix: the gates resized on the extraction (shorter feedback
  chains, stronger gates on the long nets, more room between each gate's input and output tracks,
  the feedback gates over their drivers); gap 0.60 to 1.32 ns.
- **The delay line ran slow** (lead 4.3 to 5.5 ns at tt, 7.5 ns at ss). Cause: about 10 fF of wiring
  on each RC node and more on the detectors. Fix: R from 22.5 to 17 um and stronger XD2C and XD3.
- **Edges of 0.32 to 0.52 ns on the real loads** (clkgen_edges at tt and ss with each line loaded as
  in the drawn converter, against 0.3 ns). Cause: the drivers were sized on the plan's design loads,
  and P1B carries 460 fF of lvt PMOS gates, P1C 153 fF (its wiring beside P1B in the sub-ADC), and P2
  and P3 more than planned. Fix: each complement output gets a last stage of its own (wnb, wpb),
  sized for its line; 0.27 ns at ss_cold.
- **Loads that move with timing**: after the resize, P1C's rising load grew from 128 to 148 fF at tt,
  because P1C and P1B now switch together across 44 fF of coupling. Fix: the loads measured again
  with the final sizes, and the bench's MIM on each line sized to its largest load.
- **Gap after P1 falls 1.40 to 1.43 ns at ss_cold** after the P2 driver grew. Fix: XF1A L 0.25 to
  0.2 um and XY2B 1.5 times wider; 1.25 to 1.33 ns at ss_cold, 0.59 ns at ff_cold.
- **Bias reference in 2.5 um units broke its match to the op-amp's 5/0.5 sources** (narrow-width
  effect): VBP moved 14 mV and converter power fell to 1.74 mW. A two-unit series stack for VBNC
  left it 65 mV low, and a longer diode to make up for it raised VBNC's impedance, so the op-amp's
  phase-1 margin fell to 53.7 deg at ff_cold. Fix: one 5/0.5 unit everywhere, XMPN a whole unit and
  MNB 0.5/1.4.
- **Guard rings abutted** put tap contacts too close together (licon.2) and their implants 0.375 um
  apart (psdm, 0.38 um). Fix: rings 0.4 um apart.

## Offset's sources (review M2) and the fourth M1 attempt

- **Sinks at four times the area broke the common-mode loop**: margins 36 to 51 deg (opamp_ac, four
  corners), against 64 to 73. Cause: the same W/L at twice the length gives the VBN1 mirror a quarter
  of its bandwidth (pole 213 to 56 MHz at tt). Fix: the CMFB's CMC-to-VSS capacitor from 64 fF to
  0.65 pF (11, 13 and 16 um squares gave 49.1, 53.9 and 60.5 deg at ff_cold); margins 64.4 to 77.7
  deg. An MND ratio of 10:10 was tried and dropped (output CM 0.845 to 0.857 V).
- **A deck run with `--schematic` stops on its inner-net check**, because it names the drawn blocks'
  nets by their flat extracted names, and `--schematic` simulates the LVS copies, which lack the
  wire-load estimates. Such runs serve only as a first look; the figures of record are on the
  extractions.

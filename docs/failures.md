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

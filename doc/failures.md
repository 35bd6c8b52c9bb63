# Design failures and attempts

Each design failure met while building snesense, with its cause and fix, and each recorded
attempt at a limit still missed. Figures name the run that made them (`signoff sim
signoff/snesense.toml BENCH --corner CORNER`, schematic, this repository at the commit that
adds the note).

## First cut (the whole channel at typical)

### A plain NMOS cascode gives the OTA too little gain (the plan's VBNC is gone)
- Seen: sizing runs of the kit's lv NMOS (sizing/gmid.py, build/gmid/summary.txt, tt and
  ss_cold, |Vds| = 0.3 V): gm*ro is only 20 to 35 from L = 0.5 to 4 um (NMOS, 4 um fingers at
  40 to 70 uA: 18 to 37 in a spot sweep), against 60 to 160 for PMOS at L >= 1 um. With
  sinks that carry pair plus branch current, a plain NMOS cascode makes the OTA's lower output
  resistance ~ gm*ro x (ro_sink || ro_pair): A0 ~ 57 dB at tt by hand, below the 64 dB of the
  plan (row ota) and short of the 0.65% finite-gain budget.
- Fix: each NMOS cascode is regulated by a one-transistor amplifier (a common-source NMOS on
  the folding node with a 5 uA PMOS load, cells/snesense_ota.spice). Open-loop A0 at tt,
  output CM 0.6 V: 77.4 dB in a sizing deck with an ideal CM loop (a design aid, not kept in
  the repository; the OTA bench of F4 is open). The regulator sets the
  folding node at its own Vgs (~0.30 V at tt), so the plan's VBNC line has no use: the OTA
  and bias ports drop it (a change to the plan's port list).

### The CMFB reference missed the sinks' operating point by 24 mV
- Seen: the same sizing deck: the CMFB node settled 24 mV below VBREF at tt, which the SC CMFB
  passes 1:1 to the output CM (F5): Vocm 0.576 V.
- Cause: the bias's NMOS unit was a plain diode (Vds = Vgs = 0.40 V) while the sinks sit at
  the folding node (0.30 V), and its 4 um finger differed from the sinks' 7 um fingers.
- Fix: sinks with 4 um fingers (7:1 exactly), and VBN and VBREF each from an NMOS unit held at
  the folding node's voltage by a replica of the OTA's cascode regulator
  (cells/snesense_bias.spice). The CMFB node then sits 5.3 mV below VBREF at tt.

### The SC CMFB starts far off and took ~8 cycles to settle
- Seen: first channel run at tt (benches/channel.sp, 10 cycles, warm-up 2): vocm 0.645 V
  (row output_cm missed), while the CM was still falling by half each cycle.
- Cause: the CMFB node has no DC path, so the operating point left it near 0.25 V (gmin and
  gate leakage); the first phi1 drove the outputs to 1.15 V, and Cr = Cc removes only half of
  a CM error a cycle.
- Fix: Cr = 4 Cc (50 fF and 200 fF: a fifth of the error left each cycle; Cc + Cr = 250 fF
  <= 0.3 pF a side), and the first four complete cycles are not judged (12 cycles in all).
  Then: vocm 0.595 V at tt, both vincm.

### The channel's operating point failed on some mismatch samples and at tt, vincm 1.0
- Seen: `signoff run` (offset bench, 30 samples at tt): 3 samples stopped with "Transient op
  failed, timestep too small", with the outputs and the CMFB node forced by .ic (0.6 V, 0.40 V).
  Without the .ic, 9 of 19 samples and the channel at tt, vincm 1.0 failed the same way;
  with the buffers off at t = 0 as well, sample 19 still failed, and it converged or not as
  the forced CMFB level moved by 20 mV (0.36, 0.38, 0.42, 0.45 V): luck, not a cure.
- Cause: the whole channel (retiming flops, regulated cascodes, a CMFB node with no DC path)
  has no operating point that Newton's method finds reliably.
- Fix: no operating point at all: the channel and offset benches start every node at 0 V and
  switch the supply on in 10 ns (`tran ... uic`), a power-up; the bias is up within the first
  cycle and the CMFB within the four cycles that are not judged. Same figures at tt as with the
  forced start (gain 7.987, settle_ns 104, vocm 0.595).
### 1 TOhm DC paths in the held-phase benches did not hold their nodes
- Seen: first loop bench at tt: the OTA inputs sat at 0.80 V (the tail's voltage), not at
  VCMI (0.37 V); loop gain at 1 kHz 1.8 instead of ~400. With 1 GOhm the outputs sat 115 mV
  above 0.6 V, and the phase margins moved by more than 1 deg between 1 and 10 GOhm.
- Cause: the kit's MOS models carry gate tunnelling current, ~80 pA into the 224 um2 of CMFB
  sink gates and a few pA into the pair gates; against 1 TOhm (or 1 GOhm) that moves a node by
  hundreds (tens) of mV, and the operating point with it.
- Fix: 10 MOhm, noiseless (noisy=0), in benches/held.inc: under 2 mV of offset at any node;
  the corners (3.5 kHz at X, 10 kHz at the CMFB node) are three decades below the crossovers,
  and ten times the value moves either margin by < 0.1 deg (doc/design_review.rst).
### The noise analysis stopped, then read 390 uV
- Seen: first noise bench: "Too many iterations without convergence", then, once running,
  vn_phi2 = 390 uV input-referred.
- Cause: the noise input source had no ac value; then the 1 GOhm DC-path resistors' own noise,
  integrated from 1 Hz, dominated.
- Fix: the input source gets ac 1 before each noise analysis; the DC-path resistors are
  noiseless; the phi2 integral starts at 1 kHz (below it the OTA's 1/f noise is offset drift,
  which the test-mode reading follows). Then vn_in_uv = 70 at tt (the stretch row's 60 is
  missed, as the plan foresaw at Cs = 4 pF).

### The gm/ID tables' fT was 3.5 times too high
- Seen: the first sweep gave fT = 136 GHz at L = 0.13 um, gm/ID 6, tt.
- Cause: PSP's cgg is the intrinsic gate capacitance; the overlaps (cgsol, cgdol) are separate.
- Fix: Cgg = cgg + cgsol + cgdol: 39.5 GHz, equal to the model's own unity-gain frequency
  (fug) at that operating point.

### The channel measurement's tests were tied to a warm-up of 2 cycles
- Seen: 4 of 28 tests failed when the warm-up became 4 cycles.
- Fix: every cycle count and index in tests/test_channel_measure.py comes from
  measure/channel.py's WARMUP_CYCLES; the tests pass with it at 1, 2, 4 and 6.

### Test buffer: the plan's Rz near 1/gm2 gave too little phase margin
- Seen (benches/buffer.sp): with Rz ~1.2/gm2 the phase margin was 51 deg at ff_hot within the
  200 uA budget; a first cut with a 40/2 um mirror load had 43 deg (its pole near 17 MHz).
- Fix: mirror load L = 1 um (pole near 75 MHz) and Rz = 1.89 kOhm rppd ~ 3.8/gm2, whose
  left-half-plane zero sits on the second pole: 65.6 deg at ff_hot, 72.6 at tt. A change to the
  plan's "Rz near 1/gm2".

### Test buffer: over its current budget at ff_hot (open)
- Seen (benches/buffer.sp with the bias block's IBUF, signoff sim): 193 uA at tt, 216 uA at
  ff_hot, against the plan's 200 uA (a budget at typical; no locked row): the bias block's
  IBUF branch runs ~10% above 5 uA (its PMOS mirrors see a larger Vsd than their reference).
- Next: trim the IBUF branch or the buffer's 1:2 mirror in the corners issue.

### Test buffer: other first-cut faults
- A 0.1 mV settling tail of 105 ns at tt: the sink's and tail's drains kicked the shared,
  high-impedance IBUF line through Cgd. Fix: a local 10 uA bias diode per buffer (92 ns at
  ss_hot, IN 0.45 V).
- Input capacitance with EN = 0 read 159 fF: an internal net named `inp` was the port `INP`
  (ngspice folds case). Fix: renamed; 13 fF.
- The input isolation switch reached tens of kOhm mid-range at ss_cold (L = 0.13 um). Fix:
  8u/16u at L = 0.5 um (lower Vth), <= 1.6 kOhm.
- Systematic offset 2.5 mV from the second stage's Vsg against the mirror's. Fix: a 56 um mirror
  load: |vos| <= 0.37 mV at every corner.

### Phase generator: first cuts short of the dead time and the lead
- Dead time 2.37 ns at ff_hot with 7 delay stages (about 2.0 ns at ff_cold): 9 stages give
  2.50 ns at ff_cold. The S3-to-S1 lead was 2.39 ns at 50% with 6 stages: 8 give 3.11 ns at tt.
- A bench with a 10 ps step cap ran for over 10 minutes; the 1 ns cap matches a 0.1 ns step
  within 3 ps.

### The offset bench read the GAIN step in the OFFSET cycle
- Seen: first offset run at tt: OFFSET reading 150 mV, GAIN reading 93 mV, tm_gain -56 mV.
- Cause: with CLK starting low, the bench changed TM_INJ one cycle early: the retimed bit was
  already high in the cycle read as OFFSET.
- Fix: CLK high from t = 0 as in the channel bench, mode changes in mid-phi2 of the cycle
  before each pair of cycles, readings in the second cycle of each mode: tm_gain 149.6 mV at tt.

### Open for the corners issue (seen, not yet attempted)
- VCMI follows VDD one for one (startup bench, vcmi_v): 0.135 V at ss_cold, 0.58 V at ff_cold,
  0.71 V at ff_hot, outside the plan's 0.15 .. 0.40 V (F8). The tail keeps >= 0.1 V above its
  Vsd,sat at every corner, and every row is met, so no attempt was made in this issue.
- Noise (a stretch row, 60 uV): 72 uV at tt, 82 uV at ff_hot (noise bench, an estimate). The
  sampled noise across Cs alone is 54 uV at tt (vn_phi1_cs_uv), as the plan foresaw at
  Cs = 4 pF; its remedy (Cs = 6 pF) costs settling and area and was not tried.

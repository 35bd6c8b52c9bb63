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
  output CM 0.6 V, with an ideal CM loop in a sizing deck: 77.4 dB. The regulator sets the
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

### The SC CMFB starts from 0 V and took ~8 cycles to settle
- Seen: first channel run at tt (benches/channel.sp, 10 cycles, warm-up 2): vocm 0.645 V
  (row output_cm missed), while the CM was still falling by half each cycle.
- Cause: the CMFB node has no DC path, so the operating point leaves it at 0 V (gmin); the
  first phi1 drove the outputs to 1.15 V, and Cr = Cc removes only half of a CM error a cycle.
- Fix: Cr = 2 Cc (a third of the error left each cycle; Cc + Cr = 225 fF <= 0.3 pF a side),
  the bench starts the outputs at VCMREF and the CMFB node at 0.40 V (.ic), and the first four
  complete cycles are not judged (12 cycles in all). Then: vocm 0.595 V at tt, both vincm.
  Power-up from zero is the startup bench's.

### 1 TOhm DC paths in the held-phase benches did not hold their nodes
- Seen: first loop bench at tt: the OTA inputs sat at 0.80 V (the tail's voltage), not at
  VCMI (0.37 V); loop gain at 1 kHz 1.8 instead of ~400.
- Cause: the kit's MOS models carry gate tunnelling current (pA on the 48 um2 pair gates);
  against 1 TOhm that moves a node by hundreds of mV.
- Fix: 1 GOhm (noiseless, noisy=0) in benches/held.inc; its corner with the 4.5 pF at X is
  35 Hz, far below the MHz crossovers.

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

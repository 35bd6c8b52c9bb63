# Design failures and attempts

Each design failure met while building snesense, with its cause and fix, and each recorded
attempt at a limit still missed. Figures name the run that made them (`signoff sim
signoff/snesense.toml BENCH --corner CORNER`, this repository at the commit that adds the
note). In the first cut every cell was a schematic; from the section on corners and the drawn
core on, the core is its extraction unless a line says schematic.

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
  output CM 0.6 V: 77.4 dB in a sizing deck with an ideal CM loop, not kept; the ota bench
  (benches/ota.sp, with the SC CMFB) now reads 79.6 dB at tt. The regulator sets the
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
  and ten times the value moves either margin by < 0.1 deg at tt (rdc x10: pm_diff 89.20 ->
  89.21, pm_cm 77.55 -> 77.53; rcm x10: pm_diff 89.20 -> 89.15, pm_cm 77.55 -> 77.65; `signoff
  sim signoff/snesense.toml loop --corner tt --at rdc=1e8`, and `--at rcm=1e8`, first cut).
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

### Test buffer: over its current budget at ff_hot (first cut)
- Seen (benches/buffer.sp with the bias block's IBUF, signoff sim): 193 uA at tt, 216 uA at
  ff_hot, against 200 uA: the bias block's IBUF branch ran ~10% above 5 uA.
- Closed in the next section.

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

### Noise, a stretch row (open)
- Seen (first cut): 72 uV at tt, 82 uV at ff_hot (noise bench, an estimate), against 60 uV.
  The sampled noise across Cs alone read 54 uV at tt, as the plan foresaw at Cs = 4 pF.
- Not attempted: the remedy (about 8 pF of Cs) costs settling and area. The estimate's method
  changed later (the section on the noise probe below).

## Corners, crossings and the drawn core

### Test buffer: Rz near 1/gm2 again
- Seen (buffer bench): the first cut's sizing with Rz ~1.2/gm2 gave 50.5 deg at ff_cold and
  51.2 deg at ff_hot, and 136 ns of settling at ss_hot. Without the zero on p2, the unity-gain
  frequency sat at about 0.7 of p2 at the fast corners, and the 75 MHz mirror pole cost several
  degrees more.
- Tried, none kept: Cc 60 um square (7.5 MHz at ss_hot); tail 6 and sink 22 units (56 deg at
  ff_cold); pair 50/3 um (no margin gained, 118 to 127 ns); pair 76/2 um (61 deg, 121 ns);
  Cc 53 um square (61.5 deg, 117 ns from ringing on the falling step); a 5 uA local diode
  (112 ns at ss_hot).
- Fix: Cc 56 um square (4.7 pF), mirror load 64/0.7 um (pole near 100 MHz), M6 200/0.25 um
  (0.35 pF of gate), Rz rppd 1 x 1.9 um (488 Ohm at tt). Then rz_gm2 0.91 to 1.22 and the phase
  margin at least 63.2 deg over IN 0.45 to 0.75 V at every corner. At 2.2 um, rz_gm2 reached
  1.69 at ff_cold_wcs and 1.57 at ss_cold_hv (crossings).
- Seen: with a 56/0.5 um mirror, offset sigma 0.87 mV against 0.68 mV for the first cut on the
  same 30 draws. Fix: 64/0.7 um, 0.76 mV on those draws (a row now holds it: buffer_offset).
- Seen: 220 uA at ff_cold. Cause: each mirror in the chain runs high as VDD rises (XMN1's VBP
  branch 2.5 to 15%, XMP6 1 to 4%, the buffer's 2/2 um copy of IBUF 2 to 12%). Fix: XMP6 4.5 um,
  XMN6 and the buffer's copy 2/8 um, the local PMOS mirror in 8/2 um units: at most 190.6 uA.
- Seen: in a copy with a second op, the bench printed no margin: it named its injection plot
  ac1. Fix: the plot name is kept in a variable, as benches/loop.sp does.

### The startup row could not fail
- Seen (by reading benches/startup.sp): start_us was the last exit from +-5% of the value at
  15 us minus the 1.08 V instant, so it never exceeded 10.4 us, and a bias that never starts
  settles within 5% of zero and passed.
- Fix: start_us is printed only when every final value lies in its design window (bias supply
  48 to 80 uA, the rest 190 to 330 uA, VCMI 0.15 to 0.75 V, tail Vsd 0.25 to 0.60 V, pair Vsd
  above 0.15 V, both copies), and the run goes to 31 us, 25 us past the 1.08 V instant. A copy of
  the bench with the IREF node of both copies tied to VSS (the diode's gate line low) read
  0.016 uA of bias current at tt and 0.002 uA at ss_cold, in_window = 0, and printed no start_us:
  the row reads "not measured" and fails (`signoff sim signoff/snesense.toml startup --corner
  tt,ss_cold` in that copy).

### The resistor of VCMI moved the tail's headroom with its own corner
- Seen (headroom bench, `make crossings`, schematic): with R an rhigh, the tail sat 39 mV above
  its vdss at ss_hot_bcs, 55 mV at ff_hot_lv and 69 mV at ff_hot, and VCMI's sink XMN5 was
  34 mV below its vdss at ss_cold (8.6 uA instead of 10 uA).
- Cause: the tail's Vsd is I R by design, so it follows R, and rhigh spreads by +-25% over
  its corners (1020 to 1700 Ohm a square). VCMI following VDD is the intended behaviour, since
  the tail's Vsd is what must stay constant; the plan's window of 0.15 to 0.40 V for VCMI was
  the wrong figure to hold.
- Fix: R is an rppd (+-10%), 35 kOhm. Then the tail keeps at least 84 mV above its vdss, XMN5
  at least 70 mV and the pair at least 0.26 V at every corner and crossing, with VCMI from
  0.25 V (ss_cold) to 0.66 V (ff_hot). Decision: VCMI follows VDD; its margins, not its range,
  are held (startup windows, headroom bench).

### The OTA's gain over the swing at ss_hot
- Seen (ota bench, at every corner): a0_min_db 62.3 dB at ss_hot against 64, 65.7 dB even at
  zero output.
- Cause: the PMOS cascodes (20 um at 2 uA/um) sat in triode at ss_hot at zero output, Vsd
  0.179 V against a vdss of 0.212 V, and at +100 mV a side their Vsd fell to 0.104 V. The VBPC
  stack gave the branch sources 0.306 V where they need 0.227 V.
- Attempts (ota bench, ss_hot, on copies of the cells): XMP3 2 um wide, 63.8 dB; XMQN and XMQP
  60 um with XMP4 15 um (the replica's density kept), 63.0 dB; both together, 66.7 dB.
- Fix: both together (cells/snesense_ota.spice, cells/snesense_bias.spice, and the cascode rows
  of layout/core.py). Then a0_min_db 79.6, 75.5, 66.7, 81.9 and 73.4 dB at tt, ss_cold, ss_hot,
  ff_cold and ff_hot, on the extracted core.

### S2 and S6 were sized at typical
- Seen (switches bench): S2 2.58 kOhm at ss_cold, vincm 0.6 V (budget 1.5 kOhm); S6 9.3 kOhm
  at 0.54 V, Ron Cf 4.65 ns (budget 2 ns).
- Cause: both were sized from hand estimates at tt; a mid-rail transmission gate at 1.08 V, ss,
  0 C has both devices near threshold.
- Fix: S2 16/32 um (1.29 kOhm), S6 12/24 um (1.55 ns), at ss_cold.

### The ota bench's sweep did not converge at ff_hot
- Seen: "timestep too small" at ff_hot, first when the sweep started with the outputs at a
  rail, then when the second half of the sweep started off the crossing.
- Fix: each half of the sweep starts at the crossing placed by two operating points and runs
  outwards to 0.35 V/A0 (0.7 and 0.5 V/A0 drove the outputs toward a rail at ff_hot_wcs and
  ff_hot, where a point failed to converge); the second half takes its zero from the first; 200
  Newton iterations a point and 500 for a starting point; a .nodeset of the outputs at 0.6 V,
  without which the first operating point failed at ss_cold. Then all five corners and six
  crossings ran without an error.

### The CM sense resistors of the held network loaded the OTA
- Seen: with benches/held.inc's 10 MOhm CM sense resistors, A0 at tt read 74.8 dB, not 77.5 dB.
- Fix: the ota bench senses the output CM through 1 GOhm and trims VSH for the gate-current drop
  across the CMFB node's DC path.

### The regulator loops' figure
- No loop can be broken inside the drawn core, so each regulator's figure is its overshoot after
  a step applied through a port, with limits set from Middlebrook breaks of a schematic copy
  with capacitance added on the regulated node (OTA regulators at tt: 63.7 deg reads 16%,
  60.9 deg 20.5%; bias replicas: 72.3 deg 4.1%, 60.9 deg 12.4%). The OTA regulators keep little
  margin against folding-node capacitance: 25 fF more on each folding node takes them to 60.9
  deg at tt. The extraction adds none that shows (15.6% against 16.2% on the schematic), so no
  change was made; 100 fF from each regulator output to VSS would give 81 to 84 deg.

### The offset-factor skew had no device to act on in the extraction
- Seen: the extracted core has each input-pair finger as its own device, renumbered, so the
  bench's alter of XM1's delvto had nothing to name.
- Fix: the bench builds the channel from its blocks with a 2 mV source in series with the OTA's
  inverting input; at tt the factor reads 1.224 on the extraction (1.237 with the device skew on
  the schematic, whose pair capacitance reads 24 fF higher).

### The offset bench's cost
- Tried: KLU in place of the default solver cut a run by about a fifth with readings within
  3 nV, but one of six mismatch samples stopped with "timestep too small". Not used.
- Tried: five cycles, with GAIN and NORMAL read in the first cycle after their change: NORMAL
  within 10 uV and GAIN within 0.17 mV of the seven-cycle readings, but GAIN then departs from
  the tester's rule of discarding that cycle. Not used.
- Kept: six cycles, NORMAL read in its first cycle, within 1.2 uV of the seventh-cycle reading
  on six mismatch samples at tt.

### The offset bench stopped on some mismatch samples at a mode-bit edge
- Seen (`.ci/run` on a clean clone of b119749): 3 of 30 samples at tt stopped with "timestep
  too small" 0.7 ns into a 1 ns edge of the bench's mode-bit sources (at 400 ns and 2.4 us),
  the trouble reported on the reference nodes. With 100 Ohm in series with each source, the same
  happened on another sample (13 of 26).
- Cause: not found; the mode bits were ideal sources with sharp corners straight on the flops' D
  pins, which the phases bench (100 Ohm) and the clock never showed.
- Fix: each mode bit reaches the channel through a kit buffer cell, as the sequencer's logic
  will drive it: 26 of 26 samples ran (`signoff sim signoff/snesense.toml offset --corner tt
  --samples 26`).

### Layout of the core
- Seen: the first LVS put all 32 input-pair gates on one net, with 8 DRC errors (V1.c1) at the
  gate stubs. Cause: INP was on the gate-strap level, so the turned row's straps landed where
  the upper row's INN stubs end. Fix: the strap level holds only straps, INP and INN take levels
  of their own, and the stubs sit 0.4 um off each unit's centre.
- Seen: LVS reported ports lacking gates (VBPC, INP, INN, VBP). Cause: each label lay past the
  end of its Metal2 line, on no net. Fix: every label sits on a via of its own line.
- Seen: CMFB read 3.24 fF to foldn against 2.13 fF to foldp. Cause: the two fold lines of each
  sink row were at different distances from the gate line. Fix: each half of a sink row mirrors
  the other, with a second pair of fold risers: 2.72 and 2.71 fF.

## Model, sequencer, flow and datasheet

### The model bench's gain read after power-up was wrong
- Seen (model bench, first cut): judging cycles 1 and 2 of the short channel transient, the
  output CM was still 20 to 100 mV off; the gain read 7.99983 at tt against a settled 7.9917,
  and 7.964 against 7.986 at ss_cold, vincm 1.0. With cycles 3 and 4 the CM of the two judged
  cycles was still 10 mV apart at ss_cold and ss_hot.
- Fix: 6 cycles, cycles 4 and 5 judged, and the bench refuses a judged pair whose output CMs
  differ by more than 5 mV. Cost: 111 to 165 s of one core a corner, over the 90 s aimed for.
- Tried and dropped: a transient started with uic from the held OTA deck's operating point
  (.ic on 105 nodes) gained nothing, as the PSP models keep inner nodes that .ic cannot reach;
  an operating point with the CMFB node and outputs forced by .ic stopped with "timestep too
  small" at ss_cold, vincm 1.0. A 4 ns maximum step saved 9% of the iterations only.

### The first planted model fault was not caught
- Seen: the VBPC replica XMP4 at 5 um read 65.41 dB at ss_hot (ota bench), above the 64 dB row.
- Fix: the planted slip is the VBPC triode device XMP3 at its earlier 1.5 um: 63.01 dB at
  ss_hot, caught by ota_a0; the model bench followed it (A0 63.03 dB, model gain error -0.701%
  against -0.668% on transistors).

### The noise estimate: one probe of the sampled charge
- Seen (noise bench before the change): the noise across Cs and across Cf added in power, S3's
  reset noise weighted by 1 + 1/64, 70.0 uV at tt.
- Fix: one probe of the charge that S3 leaves on X, (Cs v_cs + Cf v_cf - Cp v_x)/Cs
  differential, Cs and Cp from an ac run of the same held network: 57.8 uV at tt for the
  sampling phase. The model's kT/C term at the same capacitances, sqrt(2 k T (Cs+Cf+Cp))/Cs,
  reads 50.4 uV: the probe is 1.15x higher at tt and 1.10x at ff_hot. Read from the kit's
  model cards, the lv PMOS has a thermal-noise factor fnto of 1.85, so a PMOS switch at Vds = 0
  reads 1.85x kT/C in power; the switches' induced gate noise adds more above 10 GHz. The probe
  stays the figure (the higher of the two) and the model's term is printed beside it.
- Seen: the 10 MOhm dc path on X lifts the phi2 noise gain below ~10 kHz (19.5% of the phi2
  power between 1 and 10 kHz). Fix: a noiseless 1 MH inductor in series with that path in the
  noise run: 41.2 -> 38.8 uV at tt.
- Still missed (stretch): 69.6 uV at tt, 80.6 uV at ff_hot (noise bench) against 60 uV.

### Sequencer and its benches
- Seen: Icarus 13's $isunknown returned 1 on a concatenation of known bits: 129 false failures
  of the sequencer bench. Fix: the bench tests (^{...}) !== 1'bx.
- Seen: the tester task and the sampler of the bench woke on the same read event, and some
  counts came out one short. Fix: the tester's waits return 0.1 ns after the read.
- Seen: in the offset bench the sequencer's flops never left X: the Icarus shim of d_cosim
  starts every input at 0 with no event, so a RST_N low from t = 0 gave no falling edge. Fix:
  RST_N starts high, falls at 1 ns and rises at 100 ns; no X reaches the mode bits.
- Seen: the XSPICE devices cut ngspice's trtol to 1: 5 min 15 s a run against 2 min 20 s.
  Fix: `set xtrtol=7`, the other benches' default; the figures agreed with the PWL version
  within nV on 30 samples at tt (offset bench, `--samples 30`).
- Seen (design review S3): with TEST_REQ high through reset, a release of RST_N that splits
  across a CLK edge left the sequencer idle for 13 cycles (Icarus, split release). Tried:
  req_q reset to 1, which made a request held through reset wait for a new edge, but then the
  offset bench could not start OFFSET on its first CLK edge. Fix: RST_N rises only while
  TEST_REQ is low, a rule of the interface; each register's next value then equals its reset
  value, and the bench's reset cases follow the rule.

### The house-style rewrite left a planted fault stale
- Seen: after the cells' comments were rewritten, tests/faults/s2_pmos_on_true_phase.patch no
  longer applied (its context lines were old comments). Fix: the patch made again against the
  rewritten cell; the faults check caught all three planted circuit and logic faults in the
  clean-clone runs of bf47d93, 30fc9d4, bb59cb8 and 3e8237f.
- Seen again: completing the bias cell's size comments moved the context of
  tests/faults/vbpc_triode_narrow.patch; `git apply --check` on every patch before the
  commit found it, and the patch was made again against the cell.

### Flow
- Seen: check_setup warned that rst_n had no input delay. Cause: rst_n is asynchronous and
  bounded by set_max_delay. Fix: the sign-off STA lists every check_setup flag except that
  one, and any other warning fails the bench.
- Seen: the detailed router writes an empty report when it leaves no violation, so an empty
  file proved nothing. Fix: 0 is printed only when the report exists, the route log shows
  detailed routing completed, and the log's last count agrees with the report.
- Seen: with an input minimum delay of 0 and 0.17 to 0.37 ns of clock-tree latency, 7 endpoints
  missed hold. Fix: a 0.1 ns hold margin; the flow inserted 6 hold buffers, and the fast corner
  closes at +0.110 ns.
- Seen: the platform's KLayout deck (`make drc`, run once outside the bench) reports 15 items, all global
  density rules marked on the whole 98 um block; no geometric error. A block this small can't
  meet chip-level fill density alone. Not part of route_violations and not in the script.

### The model bench judged its step before the channel had settled (ss_cold, vincm 0.6 V)
- Seen: with cycles 4 and 5 judged, the step gain read 8.0674 at ss_cold, vincm 0.6 V, against
  the model's 7.9860, a 1.02-point miss (`signoff sim signoff/snesense.toml model --corner
  ss_cold --at vincm=0.6`; the schematic core read the same); at vincm 1.0 V the bench refused
  an unsettled output CM.
- Cause: X's common mode, reset each phi1 by S3 through VCMI's source impedance, keeps about
  half its power-up error a cycle (+94 mV above VCMI at the end of phi1 in cycle 1, 7.4 mV in
  cycle 5, 0.26 mV settled); VCMI recovers with ~0.4 us against a 0.24 us phi1. The common-mode
  current this leaves in S1 at the sampling instant (~75 nA in cycle 5) meets S1 near threshold
  at 1.08 V and 0 C, whose resistance depends on the input level (7.0 against 4.6 kOhm at
  -25 mV): a differential error in proportion to the input, +1.4% in cycle 4, halving each
  cycle. With VCMI forced by an ideal source in a diagnostic copy the excess was gone.
- Fix (bench): the step is judged in cycles 10 and 11, and the bench refuses a run whose cycle 9
  and cycle 10, at the same input, differ by more than 0.05%: agreement 0.0005 to 0.013 points
  at tt, ss_cold and ss_hot (0.8 V) and ss_cold at 0.6 and 1.0 V. Cost: 200 to 264 s of one
  core a corner.
- Open (circuit): the same state answers an input common-mode step. At ss_cold, +25 mV held and
  the input CM stepping from 0.63 to 0.60 V, the next sample read 2.47 mV low (1.24% of the
  signal), then 1.29, 0.67, 0.35, 0.18 mV. No row judges it. The channel bench's staircase at
  ss_cold, vincm 0.6 V carries the tail of the power-up transient in its first judged cycles
  (-1.37 mV in cycle 5, -0.47 mV in cycle 6): its gain 8.009 against the settled 7.986. The
  remedy is a lower source impedance for VCMI (not yet simulated).
- Attempt 1 (not adopted): a unity-gain five-transistor buffer (30 uA from VBP, PMOS pair at the
  replica's density with bulk on source) copying the replica's level onto VCMI, in a copy of
  the project. VCMI's source impedance fell from 36.4 to 3.3 kOhm at ss_cold (a bias-block bench
  into 9.8 pF: 395 -> 34 ns). After the 30 mV common-mode step the samples read -1.171,
  -0.024, -0.0005 mV (before: -2.446, -1.267, -0.650, -0.327, -0.158); the channel bench's gain
  at ss_cold, vincm 0.6 V read 7.9827 (settled 7.986); supply 378 -> 410 uA at tt. Not adopted
  here: the first sample's 1.17 mV is not explained, the buffer is a feedback amplifier with no
  stability figure yet, and the phases, offset, loop, psrr and noise benches were not run on it.

## The front end through steps

### The landed front end misread the sample after a step
- Seen (steps bench on commit 1d80751, `signoff sim signoff/snesense.toml steps --corner
  ss_cold --at vincm=0.6,1.0`, reltol 1e-4, each reading against the last one before the next
  step): at vincm 0.6 V the falling common-mode steps read -1.59% of FS (mid-phi2) and -2.69%
  (100 ns before S3 opens), the rising ones +0.30% and +0.39%, and the 50 mV VDD steps -0.47 to
  +1.22%; the run was not settled from power-up (-1.29 mV between the last two warm-up readings),
  so each reference was still moving and these are lower bounds. At vincm 1.0 V, where S1's PMOS
  half conducts well: 0.039% and 0.013%.
- Cause: as in the model bench's section above, S1 near threshold at 0.6 V and VCMI's 36 kOhm.
- Fix: the two sections below. Then (the same bench with four cycles a step, ss_cold): cm_step
  0.0192% and 0.0196% of FS, vdd_step 0.0175% and 0.0174% at vincm 0.6 and 1.0 V; the worst case
  is the falling (0.6 V) or rising (1.0 V) step landing 100 ns before S3 opens. These figures,
  and those of the steps row in the tolerance table below, are of the first steps script, whose
  reference reading carried the next supply step (section The steps figures read the next supply
  step, below).

### S1 bootstrapped: the first gate pull-down over-stressed its gate-VDD device
- Seen (a scratch deck of one S1 into 4 pF, 1 ns edges through 100 Ohm, ss_cold, IN 1.0 V): with
  the gate pulled to VSS through an NMOS with its gate at VDD in series with an NMOS on ENB, the
  gate-VDD device's Vds reached 1.46 V (1.35 VDD) at turn-off, and its drain junction saw IN + VDD
  to the substrate in every on phase.
- Tried: the series node pulled to the boot capacitor's lower plate cb instead of VSS: the stress
  held, but at IN 1.0 V the ENB device had 0.08 V of overdrive and the series node rose 50 mV
  above VDD on ENB's edge. Dropped.
- Fix: the gate goes to cb in the off phase through XMGX (gate x), and XMGX and the main device
  sit in an isolated p-well (kit isolbox) at cb, so the gate's n+ junction sees at most VDD. With
  cb at IN in the on phase the main device has no body effect: its Ron moves 3.3% over 0.6..1.0 V
  at ss_cold, against 17% with its bulk on VSS (switches bench at five corners; 25%, 17% and 13%
  at tt, ss_cold and ff_hot in a scratch deck with bulk on VSS).

### S1 bootstrapped: stress above VDD at turn-on (s1_stress, open)
- Seen (switches bench, ss_cold, vincm 0.6): s1_stress_ratio 1.0193, ct - g 1.10 V on XMCTC at
  turn-on.
- Cause: EN's edge and x's charge, passed to cb by XMX1 and XMCBE, lift cb and ct by 20 to 40 mV
  before XMTG opens and g rises; XMCTC, gated by g, clamps ct only partly. A further floor of
  ~0.9% on the pairs that include x is a CMOS inverter's own overshoot through its gate-drain
  capacitance: a bare 0.5u/1u inverter of the kit on the same 1 ns edge reads 1.090 V at ss_cold.
- Attempts (switches bench, ss_cold, vincm 0.6, in copies of the tree), ratio to VDD: XMCTC 1, 2
  and 4 um: 1.020, 1.0193, 1.0172; XMX1 1, 0.5, 0.3 and 0.15 um: 1.0193, 1.0123, 1.0092, 1.0071;
  XMX1 0.5 um with XMCBE 0.15 um: 1.0131; XMX1 0.15 um with XMXU 0.5 um: 1.0081, with XMCBE
  0.15 um: 1.0080; EN before ENB at turn-on: 1.023; XMCBE removed: cb fell 20 mV below VSS
  (1.018); Cb 10 and 14 um square: 1.008 and 1.013.
- Kept: XMCTC 2 um, XMX1 0.15 um, XMCBE 0.3 um: 1.0071 at ss_cold, 1.0019 to 1.0055 elsewhere.
  The row s1_stress stays in signoff/pending with that figure.
- Seen (design review V1, the channel driven by its own phase generator at ss_cold, vincm 1.0):
  the standard-cell lines overshoot their supply (S1NN 1.090 VDD, PH1 1.06 VDD), and inside the
  bootstrap x to VSS reads 1.060 VDD. The bench's figure, taken with 1 ns edges through 100 Ohm,
  understates what the real drivers impose.
- The n-well of each boosted PMOS sits at IN + VDD against the substrate in every on phase:
  s1_well_v 1.97 V (ss_cold) to 2.12 V (ff_cold), printed and judged by no row.

### The switches bench's first operating point
- Seen: `op` failed (gmin and source stepping), and ngspice fell back to a transient operating
  point; a `meas` inside the bench's level loop printed lines that signoff took as figures.
- Fix: the clocked copies start in phi2 with X on 10 MOhm to VCMI; Ron is the mean of
  (v(in) - v(out))/i over 1275..1285 ns, computed with let.

### VCMI from a flipped voltage follower
- First cut (class-A, M1 10 uA, sink 30 uA, 0.94 pF decoupling): |Z| 224 Ohm to 4.5 MHz at
  ss_cold in phi1, but a 100 mV common-mode step into 2 x 4 pF moved VCMI by +56 mV and the sink
  slewed it back in ~45 ns (2 x 12 pF: ~80 ns). Fix: the sink's gate AC-coupled to the loop node
  vcma (0.6 pF, dc from IREF through 590 kOhm): 13 mV left 40 ns after a step into 2 x 12 pF.
- Seen: VCMI 7.7 mV below its reference with M1 in 4 um fingers against the level diode's 2 um.
  Fix: equal fingers for M1 and the diode and for their PMOS sources: -5.9 to +2.7 mV over the
  corners and crossings (headroom bench).
- Seen: |Z| at dc stays ~190 Ohm whatever the loop gain, set by M1's gm/gds of ~28 at L 1 um.
  Accepted: at most 319 Ohm to 4.5 MHz.
- Seen (Middlebrook breaks of a schematic copy, ss_hot): 29 to 38 deg in phi2 with the 0.94 pF
  decoupling; a larger plain capacitor moved the crossover onto the compensation's pole (32 to
  47 deg). Fix: 2.4 pF through 2.1 kOhm, which keeps VCMI's load resistive at the crossover, and
  41.6 kOhm with 216 fF at vcma: phi1 75.0 to 82.8 deg, phi2 85.5 to 89.6 deg at the five
  corners (73.7 to 80.1 deg with 0.3 pF of wiring added on VCMI).
- Tried and dropped: M1 at 20 uA and M2 at 5 uA: |Z| at dc 682 Ohm (ss_hot); M1 at L 2 um: 51
  to 58 deg.
- Seen: the first loop-gain deck read the current-injection run's current from the voltage
  run's plot, so the composite equalled the voltage ratio (78 to 102 deg where the loop had 30 to
  35). Fix: each injection's own plot; the double injection checked on a two-pole circuit of
  known loop gain.
- The stability figure: a current step into the VCMI port reads the impedance's shape (a spike
  through the decoupling resistor thirty times its settled value), not the loop, so the vcmi
  bench steps 100 nA into vcma and reads VCMI. Limits from the same copy with capacitance added at
  vcma (phi1) or on VCMI (phi2), the overshoot at 60 deg at each corner: phi1 26.5 to 31.8%, phi2
  22.9 to 31.1%. One limit on the worse of the two phases cannot tell a sound loop from an
  unstable one (phi1 of a 75 deg loop at ff_hot reads 26.3%), so each phase has its row, at the
  lowest 60 deg point: 26.4% and 22.8%. The phi1 row has 0.1 point of margin at ff_hot.

### Held phases and the bootstrapped S1
- Seen: in an operating point the boot capacitor is not charged (it charges only across a phase
  change), so in a held phi1 S1's gate sat at 1.18 V over an 0.8 V input at tt and S1 was nearly
  off. The noise bench then read cs_ff 230 (the network has 4000 fF) and vn_in_uv 506.7 at
  ss_cold, and a negative Cp at tt, which measure/noise.py refused (design review V2).
- Fix: benches/held.inc holds each S1's boot capacitor at its charge (VDD in the off phase,
  0.88 VDD in phi1, s1_vgs_min_v 0.82 to 0.89 VDD); the vcmi bench runs through a real phi2 to
  phi1 change instead. Then the noise bench reads cs_ff 4001.9 and 65.9 uV at tt (61.8 uV at
  ss_cold), below the 69.6 uV of the transmission-gate S1 (NMOS only, no PMOS excess noise).

### Run time and tolerance (CI and its 30 minutes)
- Seen: channel runs took 555 to 667 s and offset samples ~290 s at reltol 1e-4 (a whole
  `signoff run` on a copy of the tree, eight runs side by side, with other work on the machine),
  and a 19 us steps run 20 minutes. The clean-clone runs later read 221 to 271 s a channel run and
  122 to 167 s an offset sample (9228dd9), against 310 to 366 s and 99 to 200 s at bf47d93: the
  bootstrapped switches and the follower cost little a run, and CI's added time came from the
  new rows' benches and the planted faults.
- Kept: the steps bench takes three cycles a step (15 us).
- Attempt 1: reltol 1e-3 on the channel and steps benches as they were: the power-up stopped with
  "timestep too small" at 7.5 ns in the isolated p-well's diode (xs1p.xiso) at ss_cold, in the
  channel bench at both vincm; with a 100 ns supply ramp the same at 77 ns.
- Attempt 2: reltol 1e-3 with the clock and the inputs following the supply's 10 ns ramp, in the
  channel, offset and steps benches. At ss_cold the figures moved by less than a tenth of their
  margins (table below), and a clean-clone `.ci/run` of commit 9fda422 ran the channel runs in
  ~200 s and the offset samples in ~115 s, but the channel at ff_cold, vincm 0.6 stopped at
  5.04 ns in the same diode, and so did the offset bench at ff_cold and on mismatch samples 3, 4
  and 30.
- Attempt 3: gmin 1e-10 added: samples 3 and 4 then converged, the channel at ff_cold, vincm 0.6
  stopped at 5.04 ns again (`signoff sim signoff/snesense.toml channel --corner ff_cold --at
  vincm=0.6` and `offset --corner tt --samples 4`, on copies of the tree).
- Attempt 4: the power-up at 1e-4 and the rest at 1e-3 by `stop`, `option reltol=1e-3` and
  `resume`: ngspice keeps the first tolerance (a two-element deck took the same time points after
  the resume whatever the new reltol).
- Attempt 5: reltol 1e-3 with one more option, on the channel bench at ff_cold, vincm 0.6 (a copy
  of the run's deck): itl4 100 and 1000, KLU, abstol 1e-14, vntol 1e-5 or 1e-7, pivtol 1e-20 with
  pivrel 1e-5, and method trap each stopped at 5.04 ns in the same diode; rshunt 1e12 passed the
  power-up and stopped at 1.50 us (S1's turn-on) in the p-well's forward diode, and with gmin
  1e-11 and rshunt 1e11 at 2.00 us. chgtol 1e-16 and 1e-15 ran through, but took more time
  points than reltol 1e-4 (2 us: 10570 against 8474; the whole 6 us at chgtol 1e-15: 16204
  accepted, 3 min 40 s; reltol 3e-4 alone: 13736 accepted, 3 min 34 s, four runs side by side),
  so none of them saves time. In each stop the p-well's node was inside the rails (a save of cb,
  ct, g and x up to the stop): the trouble is the convergence of the kit's well diodes (one with
  n = 100, one with series resistance, 5e5 over its area factor, and no capacitance), not a
  forward junction.
- Attempt 6: the solver and the step bound, on the first 2 us of a copy of the channel deck at
  ff_cold, vincm 0.6 (reltol 1e-4, rshunt 1e12, four runs side by side): 68.5 s of analysis as configured, 72.5 s
  with KLU, 69.5 s with tmax 2 ns (5468 accepted time points against 6447) and 68.9 s with both.
  Neither saves time: fewer, harder points.
- Attempt 7: the schedule. offset_factor's run stands before the shorter rows, and the step rows
  come from two 9.5 us benches instead of one of 16.5 us (sections below). The clean-clone
  `.ci/run` of commit 2cb575c then took 33.2 min: signoff run of signoff/snesense.toml 29.4 min
  with all eight cores busy from its first run to its last, the planted faults 3.0 min (their
  switches runs two at a time), the rest 0.8 min. What is left is the simulation's own cost.
- Attempt 8: the planted S2 fault's bench and the model bench's channel (section Faults and the
  model bench in the CI time). The clean-clone `.ci/run` of commit 9228dd9 then took 27.5 min:
  signoff run of signoff/snesense.toml 26.2 min, its planted faults 22 s.
- Result: the three benches stay at the configuration's reltol 1e-4 with the inputs up before
  VDD, and CI runs in 27.5 minutes (the README's section Sign-off). The noise work, which grows
  Cs and resizes S1, adds to the same benches: its CI time is to be watched from its first run.

| bench, case | figure | reltol 1e-4 | reltol 1e-3 | a tenth of the margin |
|---|---|---|---|---|
| channel ss_cold 0.6 V | gain | 7.98577 | 7.98574 | 0.011 |
| channel ss_cold 0.6 V | settle_ns | 158.46 | 158.84 | 4.2 |
| channel ss_cold 0.6 V | fs_error_pct | 0.0965 | 0.0960 | 0.14 |
| channel ss_cold 1.0 V | gain | 7.98579 | 7.9858 | 0.011 |
| channel ss_cold 1.0 V | settle_ns | 143.46 | 143.84 | 5.7 |
| offset tt sample 1 | offset_mv, tm_error_mv, tm_gain_mv | 0.5375, -0.0739, 149.834 | 0.5367, -0.0738, 149.859 | 0.25, 0.03, 0.43 |
| offset tt sample 2 | offset_mv, tm_error_mv, tm_gain_mv | 0.2519, 0.2377, 149.661 | 0.2505, 0.2377, 149.662 | 0.25, 0.03, 0.43 |
| steps ss_cold 0.6 V | cm_step_pct, vdd_step_pct | 0.0192, 0.0175 | 0.0180, 0.0175 | 0.018 |

  The 1e-4 column is the whole-run copy (channel, offset) and a 19 us steps run; the 1e-3 column
  is attempt 2 (steps with its inputs up before VDD).

### Faults and the model bench in the CI time
- Seen (clean-clone `.ci/run` of 2cb575c): the planted faults took 3.0 min, nearly all of it the
  S2 fault's switches runs, two at a time, each clocking the twenty-one bootstrapped S1s for
  three cycles (32 to 38 s), where the row the fault must move, switch_s2, needs one operating
  point. The model bench's channel ran 6 us at each corner (280 to 301 s) to judge cycles 10 and
  11, a margin set while VCMI came from 36 kOhm.
- Fix: S2 and S6 in their own bench, switches_phi2, on copy C held in phi2 (its runs take a
  second); with the fault patch its switch_s2 fails at 6 of 10 runs. Copy C stays in the
  switches bench as part of VCMI's load: without it s1_stress read 1.0061 instead of 1.0071 at
  ss_cold, with it 1.007119 as before (`signoff sim signoff/snesense.toml switches --corner
  ss_cold,ss_hot`). The model bench judges cycles 6 and 7 (4 us), refusing a run whose cycles 5
  and 6 differ by more than 0.05%; model_agreement then read 0.0071 points at ss_cold against
  0.0070 (gain_error_diff_pct 0.00069, 0.0071, 0.0029, 0.00008, 0.00006 at tt, ss_cold, ss_hot,
  ff_cold, ff_hot against 0.00068, 0.0070, 0.0027, 0.00005, 0.00005 at 6 us; `signoff sim
  signoff/snesense.toml model` at the five corners on a copy of the tree).

### The planted S2 fault stopped the switches bench
- Seen (clean-clone `.ci/run` of commit 494ab2b): the faults check failed. With the patch of S2's
  PMOS on PH2, the switches bench at ff_cold, vincm 0.6 stopped at 1.2906 us, S1's turn-off, in
  the isolated p-well's forward diode (timestep too small), so switch_s2 gave no value instead of
  a failing one. A save of the p-well's node up to the stop: it falls from 0.605 to 0.413 V, well
  inside the rails.
- Fix: the switches bench's transient takes steps of at most 0.5 ns (ngspice's default there is
  1 ns). With the patch every run gives a value and switch_s2 fails in 6 of the 10; without it the
  bench's five rows read as in the CI run to the printed digits (`signoff sim
  signoff/snesense.toml switches --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on copies of the
  tree, with and without the patch).

### One long run alone at the end of CI
- Seen (the same CI run, 35.6 min with other runs on the machine): signoff starts runs in the
  order of the rows, and offset_factor's single run (452 s) started after the phases runs and
  ran alone for its last ~4 minutes.
- Fix: offset_factor's row stands right after the step rows in signoff/snesense.toml.

### The isolated p-wells' diodes stopped runs at 1e-4 too
- Seen (`make corners` on commit b3d06de): the steps bench at ff_cold, vincm 1.0 stopped at
  12.0 us, S1's turn-on, with timestep too small in the p-well's forward diode, as the planted S2
  fault's switches run had (section above). The same deck stopped at the same instant again.
- Tried, each on a copy of that deck and on the switches run of the S2 fault at ff_cold, 0.6 V
  with its first 1 ns steps (which stops at 1.29 us): reltol 1e-5, itl4 50 and method trap stopped
  the switches run at the same instant; gmin 1e-10 ran it through but stopped the steps deck at
  14.5 us on a phase line; chgtol 1e-16 and trtol 1 ran the switches run through; rshunt 1e12 ran
  both through (the steps deck in 11 min, 50973 time points; the failing one reached 12 us in
  8 min).
- Fix: rshunt=1e12 in the configuration's options, for every bench: 1 pA at 1 V from each node.
  Between the clean-clone CI runs of 494ab2b (without it) and 2cb575c (with it) no row but the
  step rows, whose script changed, moved by a tenth of its margin; the largest moves were ota_a0
  66.652 to 66.587 dB (a tenth of its margin 0.27), model_agreement 0.0075 to 0.0070 points and
  psrr 42.999 to 42.985 dB.

### `make crossings` stopped at the first missed row
- Seen: the target ran its benches under `set -e`, and signoff sim exits non-zero on a missed
  row as on a run without a value, so the switches bench's s1_stress (pending, 1.0064 VDD at
  ss_cold_bcs) stopped it before the vcmi, headroom and channel runs.
- Fix: every bench runs; crossings/table.py marks each missed row in the table and stops on a
  missing value.

### The steps figures read the next supply step
- Seen (`make corners` on commit b3d06de): the steps bench at ss_hot, both vincm, gave no value:
  "cm step at cycle 14: not settled by cycle 16". A 50 mV supply step moves the settled reading
  by 0.41 mV at ss_hot (0.08 mV at ss_cold, 0.02 mV at tt), and one landing in mid-phi2 moves it
  in the reading read at the end of that phi2, one cycle before the first reading that samples
  after it. The script took that reading as the settled reference of the step before: at
  ss_cold the CI figures cm_step 0.0179% and 0.0205%, vdd_step 0.0174% and 0.0174% were that
  shift (reading 14 minus reading 16, -71.5 uV at vincm 0.6), not the steps' errors; the readings
  that sampled after each step were within 8 uV of their settled level (vincm 0.6).
- Fix: measure/steps.py takes a step that lands in cycle k-1's phi2 as reaching readings k-1 and
  k and judges the worse; the settled reference is the last reading before the next step reaches
  any, and it and the one before it must both come after the judged ones. Each step that lands in
  mid-phi2 comes four periods after the step before it. Tests: a supply step's error on the
  reading it lands in, the worse of the two readings in both orders, a shift on the next step's
  first reading that leaves the step before at zero, and steps too close; the first script
  fails seven of the new tests.
- The one bench then took 16.5 us. In the CI run of 494ab2b the steps runs started 16 minutes in
  (after the locked rows' runs) and took 12 minutes, so at 16.5 us they would have ended near
  minute 30 on their own. The rows now come from two benches, steps_cm and steps_vdd, 9.5 us
  each on one shared test circuit (benches/steps.inc), whose runs go side by side.
- Then (`make corners`, the corners table in doc/): cm_step at most 0.0037% and
  vdd_step at most 0.0181% of FS, both at ss_hot (0.0015% and 0.0039% at ss_cold, under 0.001% at
  tt and the ff corners). The worst cases are the common-mode step 100 ns before S3 opens and the
  falling supply step in mid-phi2, read at the end of the phi2 it lands in. The rows run in CI at
  ss_hot.
- Seen in the same `make corners`: doc/corners.py looked for the per-case figures in each run's
  run.log, ngspice's log; measure/steps.py prints them into post.log. Fixed, and its tests write
  post.log.

### Repairs of the landed work
- The model's offset had the wrong sign. Charge at X, Xp minus Xn, phi1 to phi2: -Cs vin + dq_inj
  = Ctot (Xp - Xn) - Cf vout, and the OTA holds Xp - Xn = -vos_ota - vout/A with vos_ota = V(Xn) -
  V(Xp) at zero output, so the offset is -(vos_ota Ctot + dq_inj)/Cs. The offset_factor bench, with
  +4 mV of skew in the model's convention, reads a signed ratio of -1.2241 against the model's
  -1.228 from the same capacitances (ratio 0.9968; a model with the old sign reads -0.997).
  `signoff sim signoff/snesense.toml offset_factor --corner tt`. The bench's second, held channel
  that gives Cs and Ctot stopped the transient at 2 ps with 1 F probes; its probes go to 1 fF and
  its sources to 0 before the transients. It costs 3 minutes more a run.
- model/record.py died with a TypeError traceback on a string parameter and took chords on one
  side only. The model's parameter check now refuses both with a one-line error.
- The offset bench loaded a .vvp that only `make` built. It compiles rtl/sequencer.sv into its run
  folder before the transient (d_cosim loads the file at the transient's first step); a file that
  does not compile stops the run with iverilog's messages (a missing .vvp made d_cosim hang).
  Check: a clean clone of 404aabf with the TM_INJ-one-cycle-early patch applied and no sequencer
  build (`signoff sim signoff/snesense.toml offset --corner tt --samples 0`) read tm_gain
  0.0061 mV against its 145.5 mV floor, the OFFSET reading already carrying the injected step
  (149.6 mV): the changed RTL reached the direct run.
- Two planted faults' headers said something false; they now say what the patch does and why
  the named check fails (S2's PMOS on PH2 also shorts the bottom plates in phi1; the sense line
  ends 1.2 um short and the SENN label lands on the SENP net).

# snesense datasheet

snesense is a fully differential switched-capacitor sense channel with a gain of 8 for on-die
power telemetry on IHP SG13G2 (sg13_lv MOS, cap_cmim MIM capacitors, rppd resistors, the
sg13g2_stdcell library), 1.08 to 1.32 V, 0 to 100 C. It amplifies the drop across a core-rail
grid shunt (+-25 mV differential at an input common mode of 0.6 to 1.0 V) for the telemetry
ADC at 2 MS/s, with an output common mode of 0.6 V into 2 pF per output. A test mode lets a
production tester read the channel's offset, and a known injected step, through two on-chip
buffers, so that firmware can subtract the offset; a SystemVerilog sequencer runs that test.

## Design

The channel samples the input on the bottom plates of Cs (16 units of 250 fF a side, 4.0 pF)
in phi1 while S3 holds the top plates X at VCMI and opens first (phi1e), so the sampled charge
is set by S3 alone. S4 resets Cf's output plates to VCMREF while S6 holds Cf off the outputs,
so no OTA current flows through the switch that sets Cf's charge, and S5 shorts the outputs.
In phi2, S2 shorts the two bottom plates together and S6 joins Cf (2 units, 0.5 pF) to the
outputs: Vout = (Cs/Cf) Vin = 8 Vin, and the input common mode is rejected even with Cs
mismatch. Cs and Cf are the same unit cell, so the MIM's edge capacitance leaves Cs/Cf at 8.

Each S1 is a bootstrapped NMOS: in phi2 its 216 fF boot capacitor charges to VDD, and in phi1 it
holds the gate at the input plus about 0.9 VDD. The main device and its gate pull-down sit in an
isolated p-well tied to the capacitor's lower plate, which is the input in phi1, so the switch
has no body effect and its resistance barely moves with the input (256 to 264 Ohm over 0.6 to
1.0 V at ss_cold; switches bench in the run named under Figures). A common-mode step of the
input or the supply then leaves little current in S1 at the sampling instant, and what is left
meets two equal resistances. VCMI comes from a flipped voltage follower, so the top plates'
common-mode charge returns through a few hundred ohms (the rows cm_path, cm_step and vdd_step).

The OTA is a folded cascode with a PMOS input pair (its common mode held low by S3 at VCMI),
NMOS folding sinks split in a fixed half and a CMFB half, regulated NMOS cascodes (the lv NMOS
gives gm ro of only 20 to 35) and PMOS cascode loads; its load compensates it. A
switched-capacitor CMFB (Cc 50 fF, Cr 200 fF) compares the output CM with VCMREF. The bias
generator derives every line from the 10 uA reference through mirrors, with no self-biased loop;
VCMI is VDD less I R (an rppd) less a pair replica's Vsg, so the tail's Vsd is I R at any
supply, copied onto VCMI by the follower (36.8 uA at tt, row vcmi_idd under Figures). The phase
generator is made of kit standard cells and retimes the mode bits on phi1's rise. The test
buffers are two-stage Miller amplifiers with Rz near 1/gm2, powered down in normal mode.

```
            phi1 (sample), phi1e (early)           phi2 (amplify)
 INP --S1p--+                          +-Cf_p--S6p(phi2)--+
            |                          |                   |
          Cs_p (bottom plate)         Xp -----[ OTA ]------+------+-------- OUTP --> ADC (2 pF)
            |  S2 (phi2) shorts the   Xn -----[     ]------+---+  |  S5 (phi1): OUTP <-> OUTN
          Cs_n  two bottom plates      |                   |   |  +--[BUF]-- TOUTP (10 pF tester)
            |                          +-Cf_n--S6n(phi2)--+   +-------- OUTN --> ADC (2 pF)
 INN --S1n--+   S3 (phi1e): Xp, Xn -> VCMI                     +--[BUF]-- TOUTN (10 pF tester)
                S4 (phi1): the output plates of Cf_p, Cf_n -> VCMREF
 TM_OFS: S1n samples INP.  TM_INJ: Cinj_p, Cinj_n (always on Xp, Xn) step VCMREF <-> VSS.
 CLK --> [phases] --> phi1, phi1e, phi2, complements; TM_*, BUF_EN retimed on phi1's rise
 IREF (10 uA) --> [bias] --> VBP VBPC VBN VBREF VCMI IBUF
 [core] = [ota] + [cmfb]: SC CMFB senses OUTP, OUTN against VCMREF, drives half of each sink
 [sequencer] (logic): CLK RST_N TEST_REQ CYCLES --> TM_OFS TM_INJ BUF_EN READY STEP
```

| cell | file | what it is |
|---|---|---|
| snesense | cells/snesense.spice | the top: the cells below |
| snesense_core | cells/snesense_core.spice | the OTA with its CMFB, drawn as one layout (layout/core.py) |
| snesense_ota | cells/snesense_ota.spice | folded-cascode OTA |
| snesense_cmfb | cells/snesense_cmfb.spice | switched-capacitor CMFB |
| snesense_bias | cells/snesense_bias.spice | bias generator |
| snesense_buffer | cells/snesense_buffer.spice | test buffer, instantiated twice |
| snesense_phases | cells/snesense_phases.spice | phase generator and mode retiming, kit standard cells |
| snesense_scnet | cells/snesense_scnet.spice | Cs, Cf, Cinj, S1 to S6, estimated wire loads |
| snesense_s1 | cells/snesense_s1.spice | bootstrapped sampling switch, three in snesense_scnet |
| sequencer | rtl/sequencer.sv | test-mode sequencer, synthesisable SystemVerilog |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | shunt sense lines, common mode 0.6 to 1.0 V, +-25 mV differential |
| OUTP, OUTN | out | to the ADC, 2 pF each; 8 (INP - INN) at the end of phi2, common mode 0.6 V |
| TOUTP, TOUTN | out | test buffers' outputs, 10 pF tester load; driven only while BUF_EN |
| CLK | in | 2 MHz; high is phi1 (sampling), low is phi2 (amplification) |
| IREF | in | 10 uA reference current, sunk into the bias block |
| VCMREF | in | 0.6 V output common-mode reference |
| TM_OFS, TM_INJ, BUF_EN | in | mode bits, from the sequencer; retimed on phi1's rise |

## Modes

| mode | TM_OFS | TM_INJ | BUF_EN | S1n samples | Cinj in phi2 | reading at the end of phi2 |
|---|---|---|---|---|---|---|
| NORMAL | 0 | 0 | 0 | INN | held | OUTP - OUTN = 8 (INP - INN) + 8 Vos |
| OFFSET | 1 | 0 | 1 | INP | held | TOUTP - TOUTN = 8 Vos |
| GAIN | 1 | 1 | 1 | INP | steps 0.6 V, opposite signs | TOUTP - TOUTN = 8 Vos + 150 mV |

The GAIN step is Cinj/Cf x 0.6 V on each side (62.5 fF / 0.5 pF x 0.6 V = 75 mV), 150 mV
differential at the output. A mode bit that changes is retimed on the next rise of phi1, and
the reading of the first cycle after a change is discarded.

## Phase generator

Each phase starts only after the other phase's last output has fallen and run through nine
dlygate4sd3 stages; S3's drive (PH1E) leads S1's by eight stages. The mode bits are retimed by
flops on phi1's rise, delayed by the same nine stages, so they change at least 2 ns after phi1
rises and well before PH1E falls (phases bench: 2.45 ns at ff_cold, 239 ns at ss_hot). The
delay table the chains were counted from (ngspice runs of each cell alone into one inv_1 or its
load, 50% points, ns; the decks of those runs are not kept):

| cell | tt 1.20 V 27 C | ss 1.08 V 0 C | ss 1.08 V 100 C | ff 1.32 V 0 C | ff 1.32 V 100 C |
|---|---|---|---|---|---|
| dlygate4sd3_1 | 0.43 | 0.61 | 0.66 | 0.31 | 0.36 |
| inv_8 into 250 fF | 0.20 (edge 0.24) | 0.32 (0.35) | 0.31 (0.37) | 0.13 (0.17) | 0.13 (0.19) |
| dfrbpq_1 clock to Q | 0.22 | 0.36 | 0.35 | 0.15 | 0.15 |

## Sequencer

rtl/sequencer.sv runs the test mode for the tester: OFFSET, GAIN, then NORMAL, each for a
programmable number of cycles, and READY on every cycle whose reading the tester may take. Every
register is clocked on CLK's rising edge, the start of phi1; the phase generator retimes the
mode bits 5.2 ns (ff_cold) to 11.7 ns (ss_hot) after that edge (phases bench), so a step set on the edge that
starts a cycle is in force in that cycle, and READY and STEP describe that cycle's reading,
taken at the end of its phi2. The first cycle of each step is discarded.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | the channel's CLK; every register on its rising edge |
| rst_n | in | 1 | asynchronous reset, active low: idle, every output low; released only while test_req is low |
| test_req | in | 1 | a run starts on its rising edge, sampled on clk; ignored during a run; driven synchronously with CLK |
| cycles | in | 4 | cycles a step, latched when a run starts; 0 and 1 give 2 |
| tm_ofs | out | 1 | high in OFFSET and GAIN |
| tm_inj | out | 1 | high in GAIN |
| buf_en | out | 1 | high in OFFSET and GAIN |
| ready | out | 1 | high on every cycle of a step but its first |
| step | out | 2 | 0 idle, 1 OFFSET, 2 GAIN, 3 NORMAL |

| register | bits | reset | holds |
|---|---|---|---|
| state | 2 | IDLE | the step in progress |
| count | 4 | 0 | the cycle within the step |
| ncyc | 4 | 2 | max(cycles, 2), latched when a run starts |
| req_q | 1 | 0 | test_req one cycle earlier, for the rising edge |
| tm_ofs, tm_inj, buf_en, ready, step | 6 | 0 | the outputs, registered from the next state (synthesis merges tm_ofs and buf_en) |

A run lasts 3 x ncyc cycles. With cycles = 2 and test_req rising in cycle 0, OFFSET runs in
cycles 1 and 2, GAIN in 3 and 4 and NORMAL in 5 and 6, and the tester reads OFFSET at the end of
cycle 2 and GAIN at the end of cycle 4, as the offset bench does on transistors with the
sequencer in the run (d_cosim with Icarus). The flow bench (flow/run.sh) takes it through the
kit's stock OpenROAD flow at 2 MHz, repairing at the slow and fast Liberty corners, then times
the routed block with each corner loaded alone, a 5% derate and the flow's own extraction. In
the run named under Figures the flow took 46 s on 2 cores. `make flow` at commit 3e8237f, the
same sources, printed the same slacks and drew the picture below: 85 cells (14 flops, 6 hold
buffers among them) and 673 fill cells on a 98.4 x 98.4 um block (its final report).

![the routed sequencer](sequencer_layout.png)

@figures

@model

### Noise

The noise row is an estimate: ngspice has no periodic noise analysis and its devices are silent
in a transient, so the noise bench holds each phase and integrates .noise. The sampling phase
is one probe of the charge that S3 leaves on X, (Cs v_cs + Cf v_cf - Cp v_x)/Cs differential
(vn_phi1_q_uv), with Cs and Cp from an ac run of the same held network; the amplification
phase's output noise, referred to the input by 1/8 (vn_phi2_uv), adds in power. Beside it the
model's kT/C term at the same capacitances, sqrt(2 k T (Cs + Cf + Cp))/Cs (vn_ktc_model_uv).
The probe reads 1.05 to 1.07 times the kT/C term with S1 an NMOS alone (1.10 to 1.19 in the
clean-clone run of 3e8237f, with the earlier transmission gate, whose PMOS half the kit models
with a thermal-noise factor of 1.85);
the rest of the excess is not split further. The bench holds each S1's boot capacitor at its
charge in each phase (benches/held.inc), since an operating point leaves it uncharged. From the
run named under Figures:

@noise

### Long record

`make record` runs the model bench at tt, then model/record.py: 10^5 samples (50 ms at 2 MS/s)
of a shunt drop between 2 and 24 mV in load levels of random length (fixed seed), through the
model with the block figures of that run, an OTA offset of 1.6 mV (about three times the
ota_offset row's sigma), the model's kT/C noise on every sample, and the firmware's subtraction
of the mean of 16 test-mode readings. From `make record` at commit b3d06de (model bench at tt,
model_agreement 0.0008 points):

| figure | value |
|---|---|
| channel offset, input-referred | -1964.9 uV |
| offset left after the subtraction | -11.4 uV |
| reading minus drop: rms, largest, mean | 56.5, 251.8, -24.0 uV |
| gain error at the record's levels (model) | -0.120 % |
| kT/C noise a sample (model) | 50.4 uV rms |

The rms error is the kT/C noise a sample with the gain error on the drop; the mean is the gain
error on the record's mean drop with the offset left. No failure.

![long record](record.png)

## Curves

@curves

## Layout

The core (the OTA with its CMFB) is drawn by layout/core.py with the kit's device PCells and
gdstk: a common-centroid PMOS input pair with dummies, interdigitated NMOS sinks and PMOS
sources, mirrored halves, the CMFB capacitors as matched units, and every port labelled on
metal. `make layout` writes build/gds/snesense_core.gds and doc/layout_core.png; the picture
below is from `make layout` at commit 3e8237f, a 69.1 x 94.0 um cell.

![the drawn core](layout_core.png)

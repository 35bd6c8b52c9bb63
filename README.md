# snesense

A fully differential switched-capacitor sense channel with a gain of 8, for a processor's on-die
power telemetry, on IHP SG13G2 (sg13_lv MOS, cap_cmim MIM capacitors), 1.08 to 1.32 V, 0 to
100 C. It amplifies the few-millivolt drop across a core-rail grid shunt (+-25 mV differential
at an input common mode of 0.6 to 1.0 V) for the telemetry ADC, sampling at 2 MS/s with an
output common mode of 0.6 V and 2 pF of ADC load per output. Its main figure is input-referred
offset; a test mode lets a production tester read that offset (and a known injected step)
through two on-chip buffers, so that firmware can subtract it.

The whole channel is transistors at every corner, and its core (the OTA with its CMFB) is drawn:
layout/core.py writes its layout, which passes the kit's DRC and LVS, and every bench simulates
its capacitance extraction. The Python model, the SystemVerilog sequencer and its flow are not
built yet (signoff/pending lists them).

## Block diagram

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
```

| cell (cells/) | what it is |
|---|---|
| `snesense_ota` | folded cascode, PMOS input pair (its input CM held low by S3 at VCMI, 0.43 V at tt), NMOS folding sinks with regulated cascodes, PMOS cascode loads; self-compensated by its load |
| `snesense_cmfb` | switched-capacitor CMFB (Cc 50 fF, Cr 200 fF of cap_cmim, transmission gates) |
| `snesense_core` | the OTA with its CMFB, drawn as one layout (69.1 x 94.0 um, doc/layout_core.png); the CMFB's sense inputs SENP, SENN are ports, joined to OUTP, OUTN in the top, so that the loop bench can break the CM loop |
| `snesense_bias` | bias from the bench's 10 uA: VBP, a self-biased wide-swing VBPC, VBN and VBREF at the folding node's Vds, VCMI = VDD - I R - Vsg of a pair replica (R an rppd), IBUF while BUF_EN |
| `snesense_buffer` | two-stage Miller unity-gain test buffer (Rz a kit rppd near 1/gm2, Cc a cap_cmim), powered down when BUF_EN is low |
| `snesense_phases` | non-overlapping phases, early phi1, switch drives and mode-bit retiming, from the kit's standard cells |
| `snesense_scnet` | Cs (16 units of 250 fF), Cf (2 units), Cinj (a quarter unit), S1 to S6, the Cinj drives, estimated wire loads |
| `snesense` | the top: the cells above |

## Results

The figures come from `.ci/run` on a clean clone of commit cb3dc79 (2026-12-25, 8 cores; a
later clean-clone run of dcf9e63, which changed only comments and documents, printed the same
figures):
`signoff run signoff/snesense.toml -v` and `signoff run signoff/snesense_core.toml -v`. In
every bench the core is its extraction (capacitance only) and the other cells are
schematics with estimated wire loads. "worst" is the worst of the five corners (tt; ss
1.08 V at 0 and 100 C; ff 1.32 V at 0 and 100 C) and both input CMs (0.6, 1.0 V) where the
row sweeps them. No figure comes from a model.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| function_tt: error vs 8.00 x input, % of FS | <= 1.5 | 0.063 | 0.063 (tt, 0.6 V) | met |
| function: the same, every corner | <= 1.5 | 0.063 | 0.243 (ss_hot, 1.0 V) | met |
| gain, V/V | 7.88 .. 8.12 | 7.990 | 7.966 (ss_hot, 1.0 V) to 8.009 (ss_cold, 0.6 V) | met |
| settling to 0.1%, ns | <= 200 | 105 | 157 (ss_cold, 0.6 V) | met |
| output_cm, V | 0.570 .. 0.630 | 0.595 | 0.593 (ff_hot, 0.6 V) | met |
| supply_current (normal mode), uA | <= 600 (tt) | 378 | - | met |
| offset, mV, mean +- 3 sigma of 30 samples | +-4.5 | -2.02 .. +1.95 | - | met |
| test_match, mV, mean +- 3 sigma of 30 samples | +-0.8 | -0.45 .. +0.48 | - | met |
| pm_diff, deg | >= 60 | 89.3 | 87.5 (ff_hot) | met |
| pm_cm, deg | >= 55 | 78.1 | 62.6 (ss_cold) | met |
| pm_buffer, deg (into 10 pF) | >= 60 | 66.7 | 63.2 (ff_hot) | met |
| startup, us (supply ramp, IREF before and after VDD) | <= 20 | 2.70 | 2.83 (ff_hot) | met |
| model_agreement, % | <= 0.2 | - | - | not built (pending) |
| sequencer and flow rows | - | - | - | not built (pending) |
| psrr at 1 MHz, dB, worst of 10 samples (stretch) | >= 40 | 43.8 | - | met (stretch, an ac estimate in phi2) |
| noise, uV rms, an estimate from .noise (stretch) | <= 60 | 70.0 | 80.7 (ff_hot) | missed (stretch; kT/C of the 4 pF Cs alone is ~50 uV) |

The project's own rows, from the same runs:

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| tm_gain: GAIN - OFFSET reading at TOUT, mV | 145.5 .. 154.5 | 149.6 | 149.1 (ss_hot) | met |
| phases_lead: S3 off before S1 at the switch gates, ns | >= 1 | 3.02 | 2.17 (ff_cold, 1.0 V) | met |
| phases_dead / phases_dead_max: non-overlap, ns | >= 2 / <= 10 | 3.33 / 3.49 | 2.40 (ff_cold) / 5.43 (ss_hot) | met |
| phases_retime / phases_retime_lead: mode bits, ns | >= 2 / >= 100 | 3.32 / 243 | 2.45 (ff_cold) / 239 (ss_hot) | met |
| ota_offset: the OTA's own offset, sigma of 30 samples, mV | <= 0.9 | 0.53 | - | met |
| offset_factor: channel offset per unit of offset at the OTA's input | 1.10 .. 1.34 (tt) | 1.224 | - | met |
| ota_a0: least open-loop gain over +-200 mV differential output, dB | >= 64 | 79.6 | 66.7 (ss_hot) | met |
| regloop_ota / regloop_bias: regulator step overshoot, % | <= 20 / <= 12 | 15.4 / 4.3 | 17.4 (ss_cold) / 8.6 (ff_hot) | met |
| switch_s1: S1 Ron x Cs, ns | <= 25 | 4.27 | 20.6 (ss_cold, 0.6 V) | met |
| switch_s2: S2 Ron, Ohm | <= 1500 | 267 | 1290 (ss_cold, 0.6 V) | met |
| switch_s6: S6 Ron x Cf over 0.45 .. 0.75 V, ns | <= 2 | 0.18 | 1.55 (ss_cold) | met |
| rz_gm2: buffer Rz x gm2, IN 0.45 .. 0.75 V | 0.7 .. 1.5 | 1.10 .. 1.14 | 0.91 (ff_hot, 0.45 V) to 1.22 (ss_cold) | met |
| buffer_idd: one buffer enabled, uA | <= 200 | 166 | 191 (ff_cold, 0.75 V) | met |
| buffer_offset: buffer offset, sigma of 30 samples, mV | <= 1.0 | 0.57 | - | met |
| core_a0 (signoff/snesense_core.toml): ota_a0 on the core alone, tt, ss_cold, ff_hot | >= 64 | 79.6 | 73.4 (ff_hot) | met |

The drawn core (signoff/snesense_core.toml): zero DRC errors in the kit's KLayout deck, LVS
matches (37 devices, 18 ports), 327.8 fF of extracted wiring capacitance, and no coupling
capacitor between an OTA input and an output. The layout-rule script (`make rules`) reads LU.b
worst 5.8 um (limit 20) and no wide-metal spacing violation. The planted faults are caught: S2's
PMOS on the true phase by switch_s2, the n-side sense capacitor on the wrong line by LVS.

Schematic against extracted core, the channel bench at every corner (worst of both input
CMs; extracted from the run above, schematic from `signoff sim signoff/snesense.toml channel
--schematic` on the same clone):

| corner | gain, schematic | gain, extracted | settling ns, schematic | settling ns, extracted | function % FS, schematic | function % FS, extracted | output CM V, schematic | output CM V, extracted |
|---|---|---|---|---|---|---|---|---|
| tt | 7.990 | 7.990 | 105 | 105 | 0.064 | 0.063 | 0.595 | 0.595 |
| ss_cold | 7.987 | 7.987 | 156 | 157 | 0.198 | 0.197 | 0.596 | 0.596 |
| ss_hot | 7.966 | 7.966 | 150 | 150 | 0.245 | 0.243 | 0.596 | 0.595 |
| ff_cold | 7.992 | 7.992 | 83 | 83 | 0.051 | 0.050 | 0.594 | 0.594 |
| ff_hot | 7.981 | 7.982 | 102 | 102 | 0.123 | 0.122 | 0.593 | 0.593 |

Other figures of the same run: differential loop crossover 11.4 MHz at tt, 8.6 MHz at ss_hot;
systematic output CM error of the SC CMFB -4.9 mV at tt (loop bench, vocm_sys_mv); input
capacitance at X beside Cs and Cf 412 fF at tt, of which the pair's Cgg is 328 fF (ota bench);
VCMI 0.25 V (ss_cold) to 0.66 V (ff_hot) (startup bench), with the tail at least 120 mV above its
vdss at the five corners (headroom bench, schematic operating points, in `make crossings` at
cb3dc79). The crossings of the ranges that the five corners leave out are in
doc/crossings.md (`make crossings`, outside CI): every row is met there.

Run time of each bench, one ngspice thread, median wall time of a run within the CI run (eight
runs side by side): channel 248 s (10 runs), offset 131 s (35 runs: 30 samples at tt and the
other corners), offset_factor 194 s (1 run, two transients), phases 140 s (10 runs), startup
11 s, regloop 9 s, loop, buffer, noise, ota_offset and ota 4 to 6 s, psrr 2 s, switches under
1 s. The whole of `.ci/run` took 22 minutes on 8 cores.

Plots: doc/channel_tt.png (the channel at tt, vincm 0.6 V, from the channel run above, drawn by
measure/channel.py: differential output against 8 x input over the staircase),
doc/layout_core.png (the drawn core, written by `make layout`),
doc/gmid_nmos.png and doc/gmid_pmos.png (sizing tables, `make gmid`).

The verdict of `signoff run signoff/snesense.toml` is SIGNOFF OPEN: every failing item is
listed in signoff/pending (the model, the sequencer and its flow, their rows and their faults).
signoff/snesense_core.toml prints SIGNOFF PASS. Only SIGNOFF PASS is signed off.

## Use

Tools the project needs on PATH: `signoff` (the project's sign-off; only its verdict
**SIGNOFF PASS** is signed off), ngspice 45, Magic, Netgen and KLayout (for the sign-off of the
drawn core), python3 (3.11) and make; the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Python
packages (requirements.txt: numpy, pytest, matplotlib, gdstk, klayout) install into `.venv` on
first use. On a fresh machine, two commands do everything:

    make run     # the main job: the channel at tt on its default input (a +-25 mV staircase at
                 # vincm 0.6 and 1.0 V); prints its figures, writes build/channel_tt.png
    make test    # the tests: pytest, the layout-rule script on the drawn core, then `signoff
                 # run` on each configuration in signoff/ (this is what CI runs)

`make help` lists the rest: `make layout` writes build/gds/snesense_core.gds, `make sim
BENCH=loop CORNER=ss_cold` runs one bench at one corner, `make crossings` runs the short benches
and the channel at the crossings and writes doc/crossings.md, `make gmid` rebuilds the sizing
tables.

## Files

`cells/` one block a file; `benches/` ngspice decks (held.inc is the held-phase network that
loop, ota_offset, regloop, psrr and noise share; headroom runs only in `make crossings`);
`layout/core.py` the core's layout, `layout/rules.py` the LU.b and wide-metal spacing
measurement; `measure/channel.py` the channel bench's measurement; `tests/` their tests,
`tests/cases/` the rule script's drawn cases, `tests/faults/` the planted faults; `sizing/gmid.py`
the gm/ID tables; `signoff/` the configurations, the locked limits (an equal copy) and the
pending list; `crossings/` the crossings configuration and the generator of doc/crossings.md;
`doc/` the design review table, the design failures, the crossings and the plots.

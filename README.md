# snesense

A fully differential switched-capacitor sense channel with a gain of 8, for a processor's on-die
power telemetry, on IHP SG13G2 (sg13_lv MOS, cap_cmim MIM capacitors), 1.08 to 1.32 V, 0 to
100 C. It amplifies the few-millivolt drop across a core-rail grid shunt (+-25 mV differential
at an input common mode of 0.6 to 1.0 V) for the telemetry ADC, sampling at 2 MS/s with an
output common mode of 0.6 V and 2 pF of ADC load per output. Its main figure is input-referred
offset; a test mode lets a production tester read that offset (and a known injected step)
through two on-chip buffers, so that firmware can subtract it.

This is the first cut: the whole channel as transistors, signed off at the typical corner and
run at every corner. The Python model, the SystemVerilog sequencer, its flow and the layout are
not built yet (signoff/pending lists them).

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
| `snesense_ota` | folded cascode, PMOS input pair (its input CM held low by S3 at VCMI, 0.37 V at tt), NMOS folding sinks with regulated cascodes, PMOS cascode loads; self-compensated by its load |
| `snesense_cmfb` | switched-capacitor CMFB (Cc 50 fF, Cr 200 fF of cap_cmim, transmission gates) |
| `snesense_core` | the OTA with its CMFB: the block that is drawn as one layout |
| `snesense_bias` | bias from the bench's 10 uA: VBP, a self-biased wide-swing VBPC, VBN and VBREF at the folding node's Vds, VCMI tracking the pair (F8), IBUF while BUF_EN |
| `snesense_buffer` | two-stage Miller unity-gain test buffer (Rz a kit rppd, Cc a cap_cmim), powered down when BUF_EN is low |
| `snesense_phases` | non-overlapping phases, early phi1, switch drives and mode-bit retiming, from the kit's standard cells |
| `snesense_scnet` | Cs (16 units of 250 fF), Cf (2 units), Cinj (a quarter unit), S1 to S6, the Cinj drives, estimated wire loads |
| `snesense` | the top: the cells above |

## Results

All figures are from the schematic (transistors, kit capacitors and resistors, estimated wire
loads), from `signoff run signoff/snesense.toml -v` as `.ci/run` runs it on a clean clone of
commit 1ce6b5a (2026-12-25, 8 cores, 30 minutes for the benches). "worst" is the worst of the
five corners (tt; ss 1.08 V at 0 and 100 C; ff 1.32 V at 0 and 100 C) and both input CMs (0.6,
1.0 V) where the row sweeps them. The Python model is not built yet, so no figure here comes
from a model.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| function_tt: error vs 8.00 x input, % of FS | <= 1.5 | 0.085 | 0.085 (tt, 0.6 V) | met |
| function: the same, every corner | <= 1.5 | 0.085 | 0.41 (ss_cold, 0.6 V) | met |
| gain, V/V | 7.88 .. 8.12 | 7.987 | 7.943 (ss_hot, 1.0 V) | met on the schematic; the extracted core is not built |
| settling to 0.1%, ns | <= 200 | 104 | 163 (ss_cold, 0.6 V) | met on the schematic; the extracted core is not built |
| output_cm, V | 0.570 .. 0.630 | 0.595 | 0.591 (ff_hot, 0.6 V) | met |
| supply_current (normal mode), uA | <= 600 (tt) | 379 | - | met |
| offset, mV, mean +- 3 sigma of 30 samples | +-4.5 | -2.11 .. +1.98 | - | met |
| test_match, mV, mean +- 3 sigma of 30 samples | +-0.8 | -0.33 .. +0.33 | - | met |
| pm_diff, deg | >= 60 | 89.2 | 83.7 (ss_cold) | met |
| pm_cm, deg | >= 55 | 77.6 | 62.0 (ss_cold) | met |
| pm_buffer, deg (into 10 pF) | >= 60 | 73.6 | 67.0 (ff_hot) | met |
| startup, us (supply ramp, IREF before and after VDD) | <= 20 | 2.97 | 3.27 (ss_cold) | met |
| model_agreement, % | <= 0.2 | - | - | not built (pending) |
| sequencer and flow rows | - | - | - | not built (pending) |
| psrr at 1 MHz, dB, worst of 10 samples (stretch) | >= 40 | 43.2 | - | met (stretch, an ac estimate in phi2) |
| noise, uV rms, an estimate from .noise (stretch) | <= 60 | 72.0 | 82.2 (ff_hot) | missed (stretch; kT/C of the 4 pF Cs alone is ~50 uV) |
| tm_gain: GAIN - OFFSET reading at TOUT, mV (own row) | 145.5 .. 154.5 | 149.6 | 148.7 (ss_hot) | met |
| phases_lead: S3 off before S1, ns (own row, F6) | >= 1 | 3.02 | 2.17 (ff_cold, 1.0 V) | met |
| phases_dead / dead_max: non-overlap, ns (own rows) | >= 2 / <= 10 | 3.48 / 3.63 | 2.50 (ff_cold) / 5.65 (ss_hot) | met |
| phases_retime / retime_lead: mode bits, ns (own rows, F7) | >= 2 / >= 100 | 3.38 / 242 | 2.48 (ff_cold) / 238 (ss_hot) | met |
| ota_offset: the OTA's own offset, sigma of 30 samples, mV (own row, F3) | <= 0.9 | 0.54 | - | met |
| offset_factor: channel offset per unit of OTA offset (own row, F1) | 1.10 .. 1.34 (tt) | 1.237 | - | met |

Other figures of the same run (printed by its benches): differential loop crossover 11.6 MHz at tt; systematic output CM error of the SC CMFB -4.1 mV
at tt, -3.0 mV at ss_cold, -6.6 mV at ff_hot (loop bench, vocm_sys_mv); bias current 64 uA at
tt (startup bench); test buffer 193 uA at tt when enabled, 0.008 uA off, 13 fF input
capacitance off, 0.1 mV settling in 61 ns at tt (buffer bench). Plots: docs/channel_tt.png (the
channel at tt, vincm 0.6 V: differential output against 8 x input over the staircase),
docs/gmid_nmos.png and docs/gmid_pmos.png (sizing tables, `make gmid`).

The verdict of `signoff run` is SIGNOFF OPEN: every failing item is listed in signoff/pending
(the model, the sequencer and its flow, the layout and the extracted-core configuration, the
planted faults). Only SIGNOFF PASS is signed off.

## Use

Tools the project needs on PATH: `signoff` (the project's sign-off; only its verdict
**SIGNOFF PASS** is signed off), ngspice 45, python3 (3.11) and make; the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. Python packages (numpy, pytest, matplotlib) install into `.venv` on
first use. On a fresh machine, two commands do everything:

    make run     # the main job: the channel at tt on its default input (a +-25 mV staircase at
                 # vincm 0.6 and 1.0 V); prints its figures, writes build/channel_tt.png
    make test    # the tests: pytest (measurement scripts), then `signoff run` on each
                 # configuration in signoff/ (this is what CI runs)

`make help` lists the rest (`make sim BENCH=loop CORNER=ss_cold` runs one bench at one
corner; `make gmid` rebuilds the sizing tables and docs/gmid_*.png).

## Files

`cells/` one block a file; `benches/` ngspice decks (channel, offset, loop, buffer, startup,
psrr, noise, phases; held.inc is the held-phase network that loop, psrr and noise share);
`measure/channel.py` the channel bench's measurement (tests in `tests/`); `sizing/gmid.py`
the gm/ID tables; `signoff/` the configuration, the locked limits (an equal copy) and the
pending list; `docs/` the review table, the design failures and the plots; `doc/` the
second design review's cases.

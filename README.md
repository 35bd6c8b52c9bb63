# snesense

A fully differential switched-capacitor sense channel with a gain of 8, for a processor's on-die
power telemetry, on IHP SG13G2 (sg13_lv MOS, cap_cmim MIM capacitors, rppd resistors, the
sg13g2_stdcell library), 1.08 to 1.32 V, 0 to 100 C. It amplifies the drop across a core-rail
grid shunt (+-25 mV differential at an input common mode of 0.6 to 1.0 V) for the telemetry ADC
at 2 MS/s, with an output common mode of 0.6 V into 2 pF per output. Its main figure is
input-referred offset: a test mode lets a production tester read the offset, and a known
injected step, through two on-chip buffers, so that firmware can subtract it.

The channel samples on the bottom plates of 4 pF capacitors while the top plates are reset first
(bottom-plate sampling), and holds Cf apart from the OTA while it is reset, so the OTA's offset
reaches the input only through (Cs+Cf+Cp)/Cs. Each sampling switch is a bootstrapped NMOS in an
isolated p-well, whose resistance does not follow the input, and the top plates' common mode
(VCMI) comes from a flipped voltage follower, so a step of the input common mode or of the
supply leaves the next readings within 0.02% of full scale (0.0181% at worst, ss_hot; `make
corners` at commit 5cd4f11, the corners table in doc/). The OTA is a folded cascode with a PMOS
input pair and regulated NMOS cascodes, with a switched-capacitor CMFB; a wide-swing cascode
bias generator, a phase generator of kit standard cells and two Miller test buffers complete it.
The OTA with its CMFB is drawn (layout/core.py), and the benches that hold it simulate its
extraction.

A Python model of the channel takes its parameters from block simulations at each corner, and a
SystemVerilog sequencer runs the test mode; it acts on transistors in the offset bench and goes
through the kit's stock OpenROAD flow.

The snesense datasheet, in doc/, is the reference: ports, modes, the sequencer's registers,
every figure with its source and run, and the main curves.

## Sign-off

`signoff` is the project's sign-off command; the project needs it on PATH and runs it on each
configuration in signoff/: signoff/snesense.toml (kind models: every row of the specification
and the project's own, on transistor benches, the model and the logic, with the core
extracted) and signoff/snesense_core.toml (kind analog: DRC, LVS and extraction of the drawn
core, and one row on it). Its last line is the verdict, and only **SIGNOFF PASS** is signed off.

The figures below come from `.ci/run` on a clean clone of commit 9228dd9 (8 cores, empty HOME,
27.5 minutes with nothing else running). signoff/snesense_core.toml prints **SIGNOFF PASS**
(DRC, LVS with 37 devices and 18 ports, extraction, core_a0 and the LVS fault).
signoff/snesense.toml prints **SIGNOFF OPEN**: 44 of its 45 rows are met and the three planted
faults are caught (S2's PMOS on the true phase by switch_s2, the VBPC triode device at its
earlier width by ota_a0, TM_INJ one cycle early by sequencer_bench); the one row missed,
s1_stress (1.0071 VDD at ss_cold), stands in signoff/pending with its reason, so this
configuration is not signed off. In every transistor bench but buffer and switches the core is
its extraction (capacitance only) and the other cells are schematics with estimated wire loads;
worst of the five corners and, where the row sweeps it, both input common modes. The commits
after it change documents, docstrings and comments only; `.ci/run` on a clean clone of eda90ef,
after them, took 27.6 minutes and printed the same verdicts and figures.

| row | limit | worst (where) |
|---|---|---|
| gain, V/V | 7.88 .. 8.12 | 7.965 (ss_hot, 1.0 V) to 7.992 (ff_cold) |
| settling to 0.1%, ns | <= 200 | 158.5 (ss_cold, 0.6 V) |
| function, % of FS | <= 1.5 | 0.247 (ss_hot, 1.0 V); 0.063 at tt |
| output CM, V | 0.57 .. 0.63 | 0.593 (ff_hot) |
| supply current, normal mode, uA | <= 600 (tt) | 406 |
| offset, mean +- 3 sigma of 30 samples, mV | +-4.5 | -2.39 .. +2.66 |
| test_match, mean +- 3 sigma of 30 samples, mV | +-0.8 | -0.36 .. +0.39 |
| phase margin: differential, CM, buffer, deg | >= 60, 55, 60 | 87.5 (ff_hot), 62.5 (ss_cold), 63.2 (ff_hot) |
| bias start-up, us | <= 20 | 3.56 (ff_hot) |
| model agreement, points | <= 0.2 | 0.0071 (ss_cold) |
| sequencer bench failures, reset unknowns | 0, 0 | 0, 0 |
| flow: route violations; setup and hold slack slow, fast, ns | 0; >= 0 | 0; 3.659 / 0.407, 4.242 / 0.110 |
| psrr at 1 MHz, dB (stretch) | >= 40 | 42.99 (tt, worst of 10 samples) |
| noise, uV rms, an estimate (stretch) | <= 60 | 78.4 (ff_hot), 65.9 at tt: missed |
| cm_step, vdd_step, % of FS (ss_hot) | <= 0.2 | 0.0037 (0.6 V), 0.0181 (1.0 V) |
| cm_path, ns | <= 35 | 28.5 (ff_hot, 1.0 V) |
| switch_s1, ns; S1's Ron over 0.6..1.0 V, Ohm | <= 25 | 1.19 (ss_hot); 167 (ff_cold) to 298 (ss_hot), spread <= 3.3% |
| vcmi_os_phi1, vcmi_os_phi2, % | <= 26.4, 22.8 | 26.3, 14.8 (ff_hot) |
| vcmi_z, Ohm; vcmi_idd, uA (tt) | <= 400; <= 40 | 319 (ff_hot); 36.8 |
| s1_stress, of VDD | <= 1 | 1.0071 (ss_cold): missed, pending |

The other project rows (tm_gain, phases, ota_offset, offset_factor, ota_a0, regloop, switch_s2,
switch_s6, rz_gm2, buffer_idd, buffer_offset) are met; the datasheet lists each. Wall time of a
bench run within that run (eight runs side by side, one ngspice thread each): channel 221 to 271
s (10 runs), offset 122 to 167 s (35), model 173 to 204 s (5), steps_cm and steps_vdd 340 to 400
s (2 each), offset_factor 392 s, phases 96 to 112 s (10), switches 28 to 32 s (10); the others
take under a minute. signoff run of signoff/snesense.toml took 26.2 minutes of the 27.5, its
planted faults 22 s. `make corners` runs the step rows at all five corners (the corners table in
doc/), and `make crossings` the short benches, the headroom bench and the channel at the
crossings of the ranges that the five corners leave out (the crossings table in doc/, made at
commit b3d06de, before the configuration's rshunt, which moved none of the other rows of the CI
run by a tenth of its margin, and before S2 and S6 moved to their own bench).

## Use

Tools the project needs on PATH: `signoff`, ngspice 45, Magic, Netgen and KLayout (for the
drawn core), iverilog and vvp 13 (the sequencer's benches; the offset bench compiles rtl/sequencer.sv into its run folder at each run, for d_cosim), Yosys and
OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (the flow bench), python3 (3.11) and make;
the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. Python packages (requirements.txt: numpy,
pytest, matplotlib, gdstk, klayout, psutil) install into `.venv` on first use.

    make run     # the channel at tt on its default input; prints its figures, writes build/channel_tt.png
    make test    # pytest, the layout-rule script on the drawn core, then `signoff run` on each
                 # configuration in signoff/ (what CI runs, through .ci/run)

`make help` lists the rest: `make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner,
`make layout` writes the core's GDS, `make flow` runs the flow bench alone, `make record` runs a
long telemetry record through the model, `make crossings` runs the short benches and the
channel at the crossings of the ranges that the five corners leave out, `make gmid` rebuilds
the sizing tables, and `make datasheet LABEL="..."` rewrites doc/datasheet.md from the reports
of the last `make test`.

## Files

`cells/` one block a file; `benches/` ngspice decks and the command benches (model.py with its
model_*.sp decks, sequencer.sh); `rtl/` the sequencer; `tb/` its Icarus benches; `flow/` the
OpenROAD configuration, constraints and sign-off STA; `model/` the Python model and the long
record; `measure/` the measurement scripts; `layout/` the core's layout and the LU.b and
wide-metal spacing script; `sizing/` the gm/ID tables; `tests/` pytest, with `tests/cases/`
(own test inputs) and `tests/faults/` (the planted faults); `signoff/` the configurations, the
locked limits (an equal copy) and the pending list; `crossings/` the crossings configuration
and the generator of doc/crossings.md; `doc/` the datasheet and its generator, the design
review table, the design failures, the crossings and the plots.

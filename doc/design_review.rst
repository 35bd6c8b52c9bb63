Design review
=============

Each case below came from a reading of the requirements with the plan (F1 to F9), with the
revised plan (C1 to C3), with the first cut as built (R1 to R5), or with the sequencer, its
flow, the offset bench's d_cosim and the noise probe as built (S1 to S3, and M1 from the model
bench), and each was shown with a failing case. Severity is high where a binding row would have been missed, medium where a
figure or a check would have been wrong, and low for a stretch row. The runs named here are
the rows of ``signoff run signoff/snesense.toml`` and ``signoff run signoff/snesense_core.toml``
unless a line names another; their figures are in the snesense datasheet, section Figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The phi1 output reset stored the OTA's offset on Cf: offset factor 1.66, 3 sigma ~5.9 mV
     - high
     - S6 holds Cf off the outputs while S4 resets it; S5 shorts the outputs
     - rows offset (30 samples) and offset_factor (benches/offset_factor.sp)
   * - F2
     - The settling budget left out S2, the capacitor corner and the buffers' gate load: 230 to
       300 ns at ss
     - high
     - Load budgeted at 3.4 pF, S2 at most 1.5 kOhm; S2 and S6 widened after the switches bench
       read 2.58 kOhm and 4.65 ns at ss_cold
     - rows settling, switch_s1, switch_s2, switch_s6 (benches/switches.sp)
   * - F3
     - The offset budget had no margin for a 30-sample estimate and understated the sinks
     - high
     - Pair 48 um2, sinks 112 um2 a side at gm_sink/gm1 0.7, PMOS sources 60 um2
     - rows offset and ota_offset
   * - F4
     - The OTA's linear range was exactly the signal range: A0 toward 45 dB at full scale
     - high
     - Regulated NMOS cascodes; PMOS cascodes at 0.67 uA/um and a 2 um VBPC triode device after
       the ota bench read 62.3 dB at ss_hot
     - rows ota_a0 (benches/ota.sp), core_a0 (extracted core alone) and function
   * - F5
     - The SC CMFB passes the replica error 1:1 to the output CM: 10 to 30 mV at ss_cold
     - medium
     - The CMFB device steers half of each sink; VBREF from a unit held at the folding node's Vds
     - row output_cm; vocm_sys_mv printed by the loop bench
   * - F6
     - The bottom-plate sampling lead was set at clock nodes: S1 could open before S3
     - high
     - Lead taken where each switch's gate crosses its own threshold, with its real gate load
     - row phases_lead (benches/phases.sp drives the channel's own switches)
   * - F7
     - Mode bits could change while phi2 was closing: a 75 mV kick in the reading
     - medium
     - TM_OFS, TM_INJ and BUF_EN retimed on phi1's rise
     - rows phases_retime, phases_retime_lead and tm_gain
   * - F8
     - VCMI at the top of its range starved the tail at ss_cold
     - medium
     - VCMI = VDD - I R - Vsg of a pair replica, so the tail's Vsd is I R at any supply and VCMI
       follows VDD (0.25 to 0.66 V). R is an rppd: the rhigh's spread left the tail 39 mV above
       its vdss at a resistor crossing
     - startup row's windows (tail and pair Vsd, VCMI); headroom bench at every corner and
       crossing (``make crossings``)
   * - F9
     - The model left out the MIM edge term and S2 in its time constant
     - medium
     - Cs and Cf from identical 250 fF units; the model takes the charge gain of the capacitor
       netlist, A0 over the swing and the phi2 loop's crossover with S2 and S6, each simulated
       at the same corner
     - row model_agreement (benches/model.py, model/snesense_model.py)
   * - C1
     - Gain and settling were judged on the schematic core only; a few fF from an output to its
       own side's input adds to Cf
     - high
     - The OTA and CMFB are one drawn cell whose extraction every bench simulates; the layout keeps
       each X net away from the outputs (no coupling capacitor in the extraction)
     - rows gain and settling; signoff/snesense_core.toml (DRC, LVS, extraction, core_a0)
   * - C2
     - No transistor bench ran the GAIN step of the test mode
     - medium
     - The offset bench runs OFFSET, GAIN and NORMAL
     - row tm_gain
   * - C3
     - test_match passed with TM_OFS dead, the inputs being shorted throughout
     - high
     - +25 mV across the input during OFFSET and GAIN
     - row test_match
   * - R1
     - The startup row could not fail: start_us at most 10.4 us, and a dead bias settled within 5%
       of zero
     - medium
     - start_us printed only when every final current and line lies in its design window; the run
       goes 25 us past the 1.08 V instant
     - row startup; a run with the IREF node tied to VSS printed no start_us (Design failures and
       attempts, section The startup row could not fail)
   * - R2
     - The model could not reach 0.2% from the loop bench's 100 kHz gain (0.87% against 0.16%)
     - medium
     - The ota bench prints A0 at zero output and the chords over +-100 and +-200 mV, and Cp and
       the pair's Cgg from 1 MHz ac runs of the held phase
     - row ota_a0; the model bench runs the same sweep (benches/model_ota.sp) and row
       model_agreement
   * - R3
     - An analog configuration re-running the channel would add ~50 core-minutes to CI
     - medium
     - The core's layout key in the models configuration; one short row in the analog one; the
       layout fault is caught by LVS
     - the clean-clone CI time (the README's section Sign-off)
   * - R4
     - The noise estimate weighs S3's reset noise by 1 + 1/64 instead of (Cs+Cf+Cp)/Cs: up to
       1.23x low
     - low
     - One probe of the charge S3 leaves on X, (Cs v_cs + Cf v_cf - Cp v_x)/Cs differential,
       with Cs and Cp from an ac run of the same network; the model's kT/C term printed beside it
     - the noise bench (stretch row), vn_phi1_q_uv against vn_ktc_model_uv (measure/noise.py)
   * - R5
     - The regulated-cascode loops had no stability figure
     - medium
     - Step overshoot of each regulator, with limits calibrated against Middlebrook breaks of a
       schematic copy (20% on the OTA's and 12% on the bias replicas' read 60 to 64 deg)
     - rows regloop_ota and regloop_bias (benches/regloop.sp); the calibration runs in Design
       failures and attempts, section The regulator loops' figure
   * - S1
     - The noise probe reads 1.15x the kT/C of its own capacitances at tt (57.8 against 50.4 uV):
       the kit's lv PMOS carries a thermal-noise factor of 1.85 (fnto), so a PMOS switch at
       Vds = 0 reads 1.85x kT/C in power, and the switches' induced gate noise grows past 10 GHz
     - low
     - The probe stays the figure, as the higher estimate; the model's kT/C term is printed beside
       it, and the stretch row is missed by either
     - the noise bench (probe_over_ktc, measure/noise.py); Design failures and attempts, section
       The noise estimate: one probe of the sampled charge
   * - S2
     - The 10 MOhm dc path on X lifts the phi2 noise gain below ~10 kHz: 19.5% of the phi2 power
       lay between 1 and 10 kHz
     - low
     - A noiseless 1 MH inductor in series with that path in the noise run: 41.2 -> 38.8 uV at tt
     - the noise bench (vn_phi2_uv)
   * - S3
     - A TEST_REQ held high through reset starts a run, and a reset release that splits across a
       CLK edge then left the sequencer idle for 13 cycles (Icarus, split release)
     - medium
     - RST_N rises only while TEST_REQ is low, a rule of the tester's interface: every register's
       next value then equals its reset value, so the release is safe at any instant
     - the sequencer bench's reset cases (tb/sequencer_tb.sv); the datasheet's sequencer section
   * - M1
     - The model bench judged its step while X's common mode still carried its power-up error:
       8.0674 against 7.9860 at ss_cold, vincm 0.6 V (1.02 points)
     - medium
     - Step judged in cycles 10 and 11, and a run refused whose cycles 9 and 10 differ by more than
       0.05% at the same input. The cause in the circuit, VCMI's source impedance, also gives a
       1.24% error on the sample after a 30 mV input common-mode step at ss_cold: open
     - row model_agreement (benches/model.py); the runs in Design failures and attempts, section
       The model bench judged its step before the channel had settled

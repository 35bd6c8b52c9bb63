Design review
=============

Each case below came from a reading of the requirements with the plan (F1 to F9), with the
revised plan (C1 to C3), with the first cut as built (R1 to R5), or with the sequencer, its
flow, the offset bench's d_cosim and the noise probe as built (S1 to S3, and M1 from the model
bench), with the plan beyond the specification (B1 to B5), with the landed work (L1 to L5), or
with the bootstrapped S1 and the VCMI follower as built (V1 to V5), and each was shown with a
failing case. Severity is high where a binding row would have been missed, medium where a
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
       0.05% at the same input. The cause in the circuit, VCMI's source impedance, also gave a
       1.24% error on the sample after a 30 mV input common-mode step at ss_cold; closed by the
       follower on VCMI (B1), after which the step is judged in cycles 6 and 7 with the same
       refusal on cycles 5 and 6
     - row model_agreement (benches/model.py); the runs in Design failures and attempts, section
       The model bench judged its step before the channel had settled
   * - B1
     - VCMI's bound counted VCMI alone: the common-mode charge flows through S1, Cs, S3 and VCMI in
       series (~53 ns), and S1's resistance at 1.08 V, 0 C moved 7.0 to 4.6 kOhm with 25 mV of
       input, so the current left at the sampling instant turned differential
     - high
     - VCMI from a flipped voltage follower (217 to 319 Ohm to 4.5 MHz); the bound on the series
       path, (Ron_S1 + Ron_S3 + 2 R_VCMI) x 12 pF <= 35 ns
     - rows cm_path (benches/switches.sp, 19.4 to 28.5 ns), cm_step and vdd_step at ss_hot, where
       they bind (benches/steps_cm.sp and steps_vdd.sp, measure/steps.py,
       tests/test_steps_measure.py); all five corners in the corners table in doc/
       (``make corners``)
   * - B2
     - A step landing in phi1 is misread whatever VCMI does: 6% of FS 100 ns before S3 opens, with
       an ideal VCMI
     - high
     - S1 a bootstrapped NMOS in an isolated p-well at its boot capacitor's lower plate: 256 to 264
       Ohm over 0.6..1.0 V at ss_cold (3.3%)
     - rows cm_step and vdd_step, each with steps landing in mid-phi2 and 100 ns before S3 opens;
       row switch_s1; s1_ron_spread_pct printed by the switches bench at every corner
   * - B3
     - The swap bit of the chopped mode has no defined value outside CHOP: an odd number of CHOP
       cycles leaves NORMAL reading inverted
     - high
     - Open: the crossbar, CHOPQ and the cleared toggle come with the chopped and power-down modes
     - the bench cases of that work (CHOP held 1, 2 and 3 cycles, a power-up with the toggle at 1)
   * - B4
     - CI at 30 minutes could not hold with the new rows at five corners
     - medium
     - New rows at the corners that bind them, with the reason in the configuration, and at all
       five in ``make corners``; the step rows from two short benches run side by side, and the
       one long offset_factor run early; S2 and S6 in their own short bench, which the planted S2
       fault reruns alone; the model bench's channel 4 us. reltol 1e-3 tried five ways and
       dropped (the isolated p-wells' diodes stop runs), KLU and 2 ns steps save nothing. CI
       takes 27.5 minutes on a clean clone of 9228dd9
     - the clean-clone CI time (the README's section Sign-off); Design failures and attempts,
       section Run time and tolerance
   * - B5
     - Cs ~8 pF misses 60 uV at ff_hot: the phi2 part scales only as 1/sqrt(beta C_L)
     - low
     - Open: Cs sized from both noise terms in the model comes with the noise work
     - the noise row at every corner with the model's two terms beside the bench's
   * - L1
     - The model's offset had the wrong sign against its own charge equation
     - medium
     - offset = -(vos_ota Ctot + dq_inj)/Cs
     - tests/test_model.py (the charge equation nulled at vin = -offset); offset_factor_signed
       -1.2241 against offset_factor_model -1.228 (benches/offset_factor.sp, tt)
   * - L2
     - model/record.py died with a traceback on a string parameter, and took chords on one side
     - low
     - The model's parameter check refuses both with a one-line error
     - tests/test_model.py
   * - L3
     - The offset bench read a .vvp that only make built, so a changed RTL did not reach a direct
       ``signoff sim``
     - medium
     - The deck compiles rtl/sequencer.sv into its run folder before the transient, and stops if it
       does not compile
     - row tm_gain read 0.0061 mV from a direct ``signoff sim`` of the offset bench on a clean
       clone with TM_INJ a cycle early in the RTL and no sequencer build (Design failures and
       attempts, section Repairs of the landed work)
   * - L4
     - Two planted faults' headers said something false
     - low
     - The headers say what each patch does and why its check fails
     - the faults check of ``signoff run`` on both configurations
   * - L5
     - The crossings table was last made before the model and the sequencer
     - low
     - ``make crossings`` run again on the final front end
     - the crossings table in doc/ names its commit
   * - V1
     - s1_stress reads 1.0071 VDD at ss_cold with 1 ns bench edges, and 1.060 VDD with the real
       phase generator, whose own lines overshoot to 1.09 VDD
     - high
     - None found within the bootstrap (twelve sizings recorded); the row stays open in
       signoff/pending with its figure
     - row s1_stress (pending); Design failures and attempts, section S1 bootstrapped: stress above
       VDD at turn-on
   * - V2
     - In a held phi1 the boot capacitor is uncharged and S1 nearly off: the noise bench read
       cs_ff 230 and 507 uV at ss_cold
     - medium
     - benches/held.inc holds each boot capacitor at its charge; the vcmi bench runs through a real
       phase change
     - the noise bench (cs_ff 4001.9, 65.9 uV at tt)
   * - V3
     - The VCMI follower, a feedback amplifier, had no stability row
     - high
     - benches/vcmi.sp: overshoot after a step into the loop node, a row for each phase, limits from
       Middlebrook breaks at 60 deg
     - rows vcmi_os_phi1 and vcmi_os_phi2
   * - V4
     - The n-well of each boosted PMOS sits at IN + VDD (up to 2.12 V) against the substrate
     - low
     - None: a PMOS that passes the boosted level needs its well at that level
     - s1_well_v printed by the switches bench at every corner
   * - V5
     - The steps bench cost ~19 minutes of CPU a run at reltol 1e-4
     - low
     - Three periods before a step in phi1 and four before one in mid-phi2, in two benches of
       9.5 us (steps_cm, steps_vdd) that run side by side; reltol 1e-3 dropped (B4)
     - the clean-clone CI time; Design failures and attempts, section Run time and tolerance

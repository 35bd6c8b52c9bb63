# Review table

The faults F1 to F9 found in the plan by its design review (Design review of the plan, the
table), each with the run or test that shows it closed and its figure. Figures are from the
schematic, `signoff run signoff/snesense.toml -v` on a clean clone of commit 1ce6b5a (see the
README's results), unless a line names another run. "tt" means closed at the typical corner only; rows that need every
corner or a part not built yet stay open for the next issues. The second review's cases are in
"Design review, second round" (doc/).

| # | fault | run or test | figure | status |
|---|---|---|---|---|
| F1 | phi1 output reset stored OTA offset on Cf | S6 holds Cf off the outputs in phi1 while S4 resets it (cells/snesense_scnet.spice); offset row, 30 samples at tt; offset_factor bench: the channel's offset per unit of a known 2 mV skew of one OTA input device (project row offset_factor, 1.10 .. 1.34) | offset -2.11 .. +1.98 mV (3 sigma, limit 4.5); offset factor 1.237 | closed at tt |
| F2 | settling budget left out S2, the cap corner and the buffers' gate load | channel bench, settling row at every corner and both vincm (2 pF ADC load in cap_cmim, powered-down buffers, S2 in series) | 104 ns tt, worst 163 ns (ss_cold, 0.6 V), limit 200 | closed on the schematic; the S1, S2, S6 on-resistance table at ss_cold is not built: open |
| F3 | offset budget had no margin and understated the sinks | offset row (pair W*L 48 um2, sinks 2 x 56 um2 a side at gm_sink/gm1 ~0.7, PMOS sources 60 um2); ota_offset bench: the OTA's own offset over the same 30 samples (project row ota_offset, sigma <= 0.9 mV) | channel 3 sigma 2.11 mV at tt (limit 4.5); OTA sigma 0.54 mV | closed at tt |
| F4 | OTA linear range was exactly the signal range | function row at full scale (+-25 mV in, +-200 mV out) at every corner | 0.41% of FS worst (ss_cold), limit 1.5 | function closed; the OTA bench printing A0 at output CM +-150 mV at ss_cold and ss_hot is not built: open |
| F5 | SC CMFB passes the replica error 1:1 to the output CM | output_cm row at every corner; loop bench prints the systematic error (vocm_sys_mv) | output CM 0.591 .. 0.597 V; systematic -3.0 mV (ss_cold), -6.6 mV (ff_hot) | closed |
| F6 | bottom-plate sampling lead set at clock nodes, not at the switches | phases bench, lead_ns at each switch's own threshold, every corner, both vincm (project row phases_lead) | 3.02 ns tt, worst 2.17 ns (ff_cold, 1.0 V), limit 1 | closed with capacitor stand-ins for the switch gates (benches/phases.sp); with the real gate loads: open |
| F7 | mode bits could not change only in phi1 | phases bench (rows phases_retime, phases_retime_lead); offset bench runs OFFSET, GAIN, NORMAL through two mode changes at every corner | retimed >= 2.48 ns after phi1 rises, >= 238 ns before PH1E falls; tm_gain 148.7 .. 149.8 mV | retiming closed; the readings before and after a change at ff_cold and ss_hot are printed by the offset bench at every corner (rd_ofs, rd_gain, rd_norm) |
| F8 | VCMI at the top of its range starved the tail | startup bench prints VCMI and the tail's Vsd at every corner | tail Vsd 0.30 .. 0.46 V (Vsd,sat 0.20 V at tt in the sizing deck: margin >= 0.1 V); VCMI 0.37 V tt, but 0.135 V at ss_cold and 0.58 / 0.71 V at ff_cold / ff_hot, outside 0.15 .. 0.40 V | tail margin closed; VCMI's range is open for the corners issue (it follows VDD one for one) |
| F9 | the model left out terms the plan budgets | Cs and Cf are identical 250 fF units (cells/snesense_scnet.spice); model_agreement row | - | open: the model is not built |

Held-phase benches (loop, psrr, noise): the nodes that phi1 sets get their DC through 10 MOhm
noiseless resistors (benches/held.inc). Ten times the value moves the phase margins by less
than 0.1 deg at tt: rdc x10: pm_diff 89.20 -> 89.21, pm_cm 77.55 -> 77.53; rcm x10: pm_diff
89.20 -> 89.15, pm_cm 77.55 -> 77.65 (`signoff sim signoff/snesense.toml loop --corner tt
--at rdc=1e8`, and `--at rcm=1e8`).

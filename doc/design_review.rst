Design review, second round: cases that held for the plan
==========================================================

Three cases found by reading the plan and the specification (nothing simulated at the time).
Each held for the plan as written; each entry says what the project does about it and which run
shows it. The first round (F1 to F9) is in the project's review table (docs/review.md).

Case 1: gain and settling judged on the schematic core only
------------------------------------------------------------
The requirements hold gain and settling on the extracted OTA and CMFB, but the plan's top
instantiated the OTA and the CMFB side by side, so an extraction of the drawn block (the two
together) had no place in the channel deck: a few fF of layout coupling from an output to the
same side's OTA input adds to Cf and can take the gain error past 1.5% while the schematic
channel still passes.

What the project does: the OTA and its CMFB are one cell, ``snesense_core``
(cells/snesense_core.spice), which the top instantiates; the layout will draw exactly that
cell, and a configuration of kind analog will run the channel bench's gain and settling rows on
its extraction at every corner. Status: not built yet (no layout); listed in signoff/pending
under ``core_extracted``.

Case 2: no transistor bench ran the GAIN step of the test mode
---------------------------------------------------------------
The plan's benches ran normal mode and OFFSET then normal, so TM_INJ was never high on
transistors: injection drives that stepped at the wrong time, on one side, or both the same way
(0 mV instead of 150 mV) would pass every row, and the buffers were never shown carrying the
larger GAIN levels.

What the project does: the offset bench (benches/offset.sp) runs OFFSET, GAIN and NORMAL
cycles on the whole channel as transistors and prints tm_gain_mv, the GAIN reading minus the
OFFSET reading at TOUTP - TOUTN; the project's row ``tm_gain`` holds it to +150 mV within 3%
(145.5 to 154.5 mV) at every corner. At tt: 149.6 mV (``signoff run
signoff/snesense.toml`` on a clean clone of commit 1ce6b5a, schematic; 148.7 to 149.8 mV over
the corners).

Case 3: test_match could pass with TM_OFS dead
-----------------------------------------------
The plan's offset bench kept the inputs shorted throughout, so an OFFSET reading taken with a
dead or miswired TM_OFS (S1n still on INN) equalled the normal-mode offset and test_match
passed; in use, the live shunt drop during the reading would be taken as offset and subtracted
from every later measurement.

What the project does: the offset bench applies +25 mV differential through the 50 Ohm source
impedance during the OFFSET and GAIN cycles and shorts the inputs only for the NORMAL cycles;
test_match keeps its 0.8 mV limit. A dead TM_OFS reads +25 mV input-referred there and fails
test_match. At tt the OFFSET reading is -1.2 uV input-referred with the 25 mV applied
(tm_reading_mv, same run as case 2).

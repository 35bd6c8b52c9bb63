# Project rows at every corner

The project's rows that CI runs at fewer than the five corners, run at all five by
`make corners` at commit 5cd4f11, with the core extracted. Written by doc/corners.py
from those runs; not run in CI.

## steps_cm

| row | limit | corner and input CM | figure | status |
|---|---|---|---|---|
| cm_step | <= 0.2 % of FS | tt vincm=0.6 | 0.0007593 | met |
| cm_step | <= 0.2 % of FS | tt vincm=1.0 | 0.0007473 | met |
| cm_step | <= 0.2 % of FS | ss_cold vincm=0.6 | 0.0015 | met |
| cm_step | <= 0.2 % of FS | ss_cold vincm=1.0 | 0.001461 | met |
| cm_step | <= 0.2 % of FS | ss_hot vincm=0.6 | 0.00366 | met |
| cm_step | <= 0.2 % of FS | ss_hot vincm=1.0 | 0.003549 | met |
| cm_step | <= 0.2 % of FS | ff_cold vincm=0.6 | 0.0001244 | met |
| cm_step | <= 0.2 % of FS | ff_cold vincm=1.0 | 8.975e-05 | met |
| cm_step | <= 0.2 % of FS | ff_hot vincm=0.6 | 0.0002603 | met |
| cm_step | <= 0.2 % of FS | ff_hot vincm=1.0 | 0.0002361 | met |

Each case of the steps_cm bench, signed:

| corner and input CM | cm_rise_phi2_pct | cm_fall_phi2_pct | cm_rise_phi1_pct | cm_fall_phi1_pct |
|---|---|---|---|---|
| tt vincm=0.6 | +0.0000 | -0.0000 | -0.0008 | +0.0006 |
| tt vincm=1.0 | +0.0000 | -0.0000 | -0.0007 | +0.0006 |
| ss_cold vincm=0.6 | -0.0004 | +0.0003 | -0.0014 | +0.0015 |
| ss_cold vincm=1.0 | +0.0001 | -0.0002 | -0.0013 | +0.0015 |
| ss_hot vincm=0.6 | -0.0004 | -0.0001 | +0.0037 | -0.0016 |
| ss_hot vincm=1.0 | +0.0003 | -0.0009 | +0.0035 | -0.0015 |
| ff_cold vincm=0.6 | -0.0000 | -0.0000 | -0.0001 | +0.0001 |
| ff_cold vincm=1.0 | +0.0000 | +0.0000 | -0.0001 | +0.0001 |
| ff_hot vincm=0.6 | +0.0000 | -0.0000 | -0.0003 | +0.0003 |
| ff_hot vincm=1.0 | +0.0000 | -0.0000 | -0.0002 | +0.0002 |

## steps_vdd

| row | limit | corner and input CM | figure | status |
|---|---|---|---|---|
| vdd_step | <= 0.2 % of FS | tt vincm=0.6 | 0.0008707 | met |
| vdd_step | <= 0.2 % of FS | tt vincm=1.0 | 0.0008897 | met |
| vdd_step | <= 0.2 % of FS | ss_cold vincm=0.6 | 0.003924 | met |
| vdd_step | <= 0.2 % of FS | ss_cold vincm=1.0 | 0.003711 | met |
| vdd_step | <= 0.2 % of FS | ss_hot vincm=0.6 | 0.01812 | met |
| vdd_step | <= 0.2 % of FS | ss_hot vincm=1.0 | 0.01815 | met |
| vdd_step | <= 0.2 % of FS | ff_cold vincm=0.6 | 0.0005871 | met |
| vdd_step | <= 0.2 % of FS | ff_cold vincm=1.0 | 0.0005577 | met |
| vdd_step | <= 0.2 % of FS | ff_hot vincm=0.6 | 0.0004462 | met |
| vdd_step | <= 0.2 % of FS | ff_hot vincm=1.0 | 0.0005079 | met |

Each case of the steps_vdd bench, signed:

| corner and input CM | vdd_rise_phi2_pct | vdd_fall_phi2_pct | vdd_rise_phi1_pct | vdd_fall_phi1_pct |
|---|---|---|---|---|
| tt vincm=0.6 | -0.0007 | +0.0009 | +0.0002 | +0.0000 |
| tt vincm=1.0 | -0.0007 | +0.0009 | +0.0002 | +0.0000 |
| ss_cold vincm=0.6 | -0.0020 | +0.0039 | +0.0001 | +0.0019 |
| ss_cold vincm=1.0 | -0.0019 | +0.0037 | +0.0001 | +0.0019 |
| ss_hot vincm=0.6 | -0.0080 | +0.0181 | -0.0051 | +0.0132 |
| ss_hot vincm=1.0 | -0.0081 | +0.0181 | -0.0050 | +0.0131 |
| ff_cold vincm=0.6 | -0.0005 | +0.0006 | -0.0000 | -0.0001 |
| ff_cold vincm=1.0 | -0.0005 | +0.0006 | +0.0000 | -0.0001 |
| ff_hot vincm=0.6 | -0.0003 | +0.0004 | +0.0002 | +0.0001 |
| ff_hot vincm=1.0 | -0.0003 | +0.0005 | +0.0002 | +0.0000 |

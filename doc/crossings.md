# Crossings

The short benches and the channel at the crossings of the specification's ranges that
the five sign-off corners leave out, with the core extracted. Written by crossings/table.py
from the runs of `make crossings` (crossings/snesense_crossings.toml) at commit cb3dc79;
not run in CI.

| crossing | conditions |
|---|---|
| ss_cold_hv | ss MOS, 1.32 V, 0 C, wcs passives |
| ff_hot_lv | ff MOS, 1.08 V, 100 C, bcs passives |
| ss_cold_bcs | ss MOS, 1.08 V, 0 C, bcs passives |
| ss_hot_bcs | ss MOS, 1.08 V, 100 C, bcs passives |
| ff_cold_wcs | ff MOS, 1.32 V, 0 C, wcs passives |
| ff_hot_wcs | ff MOS, 1.32 V, 100 C, wcs passives |

Each figure is the worst over the input CMs that its row runs (0.6 and 1.0 V; the channel
at 0.6 V alone), and a window's range.

| crossing | bench | figures | status |
|---|---|---|---|
| ss_cold_hv | loop | pm_diff 90.31 deg; pm_cm 76.86 deg | met |
| ss_cold_hv | buffer | pm_buffer 70.83 deg; rz_gm2 1.308 to 1.357; buffer_idd 169.7 uA | met |
| ss_cold_hv | startup | startup 3.24 us | met |
| ss_cold_hv | phases | phases_lead 2.824 ns; phases_dead 3.118 ns; phases_dead_max 3.281 ns; phases_retime 3.072 ns; phases_retime_lead 243.2 ns | met |
| ss_cold_hv | ota | ota_a0 81.54 dB | met |
| ss_cold_hv | regloop | regloop_ota 17.06 %; regloop_bias 2.674 % | met |
| ss_cold_hv | switches | switch_s1 3.925 ns; switch_s2 245.3 Ohm; switch_s6 0.2184 ns | met |
| ss_cold_hv | channel | function 0.05245 % of FS; gain 7.992 V/V; settling 105.9 ns; output_cm 0.5946 V; supply_current 379.5 uA | met |
| ff_hot_lv | loop | pm_diff 87.69 deg; pm_cm 81.26 deg | met |
| ff_hot_lv | buffer | pm_buffer 62.55 deg; rz_gm2 0.8486 to 0.8732; buffer_idd 172.8 uA | met |
| ff_hot_lv | startup | startup 2.045 us | met |
| ff_hot_lv | phases | phases_lead 3.394 ns; phases_dead 3.744 ns; phases_dead_max 3.917 ns; phases_retime 3.786 ns; phases_retime_lead 241.8 ns | met |
| ff_hot_lv | ota | ota_a0 65.22 dB | met |
| ff_hot_lv | regloop | regloop_ota 8.392 %; regloop_bias 8.067 % | met |
| ff_hot_lv | switches | switch_s1 2.928 ns; switch_s2 183 Ohm; switch_s6 0.1248 ns | met |
| ff_hot_lv | channel | function 0.2918 % of FS; gain 7.958 V/V; settling 111.6 ns; output_cm 0.5941 V; supply_current 380.7 uA | met |
| ss_cold_bcs | loop | pm_diff 87.84 deg; pm_cm 63.06 deg | met |
| ss_cold_bcs | buffer | pm_buffer 63 deg; rz_gm2 0.9725 to 1; buffer_idd 152.6 uA | met |
| ss_cold_bcs | startup | startup 2.25 us | met |
| ss_cold_bcs | phases | phases_lead 4.169 ns; phases_dead 4.593 ns; phases_dead_max 4.851 ns; phases_retime 4.489 ns; phases_retime_lead 239.9 ns | met |
| ss_cold_bcs | ota | ota_a0 75.73 dB | met |
| ss_cold_bcs | regloop | regloop_ota 16.86 %; regloop_bias 2.623 % | met |
| ss_cold_bcs | switches | switch_s1 20.63 ns; switch_s2 1290 Ohm; switch_s6 1.55 ns | met |
| ss_cold_bcs | channel | function 0.07276 % of FS; gain 7.992 V/V; settling 133.6 ns; output_cm 0.5947 V; supply_current 352.1 uA | met |
| ss_hot_bcs | loop | pm_diff 89.02 deg; pm_cm 73.69 deg | met |
| ss_hot_bcs | buffer | pm_buffer 62.89 deg; rz_gm2 0.7841 to 0.8074; buffer_idd 154.9 uA | met |
| ss_hot_bcs | startup | startup 2.225 us | met |
| ss_hot_bcs | phases | phases_lead 4.688 ns; phases_dead 5.17 ns; phases_dead_max 5.43 ns; phases_retime 5.093 ns; phases_retime_lead 238.8 ns | met |
| ss_hot_bcs | ota | ota_a0 66.91 dB | met |
| ss_hot_bcs | regloop | regloop_ota 13.01 %; regloop_bias 4.45 % | met |
| ss_hot_bcs | switches | switch_s1 9.409 ns; switch_s2 588 Ohm; switch_s6 0.4683 ns | met |
| ss_hot_bcs | channel | function 0.2394 % of FS; gain 7.967 V/V; settling 127.5 ns; output_cm 0.5942 V; supply_current 358.4 uA | met |
| ff_cold_wcs | loop | pm_diff 89.13 deg; pm_cm 82.52 deg | met |
| ff_cold_wcs | buffer | pm_buffer 70.62 deg; rz_gm2 1.406 to 1.458; buffer_idd 190.6 uA | met |
| ff_cold_wcs | startup | startup 3.212 us | met |
| ff_cold_wcs | phases | phases_lead 2.17 ns; phases_dead 2.398 ns; phases_dead_max 2.514 ns; phases_retime 2.446 ns; phases_retime_lead 244.7 ns | met |
| ff_cold_wcs | ota | ota_a0 81.8 dB | met |
| ff_cold_wcs | regloop | regloop_ota 15.87 %; regloop_bias 5.052 % | met |
| ff_cold_wcs | switches | switch_s1 1.68 ns; switch_s2 105 Ohm; switch_s6 0.07791 ns | met |
| ff_cold_wcs | channel | function 0.04874 % of FS; gain 7.993 V/V; settling 98 ns; output_cm 0.5947 V; supply_current 402.1 uA | met |
| ff_hot_wcs | loop | pm_diff 88.08 deg; pm_cm 82.86 deg | met |
| ff_hot_wcs | buffer | pm_buffer 69.22 deg; rz_gm2 1.113 to 1.153; buffer_idd 186.2 uA | met |
| ff_hot_wcs | startup | startup 3.249 us | met |
| ff_hot_wcs | phases | phases_lead 2.61 ns; phases_dead 2.888 ns; phases_dead_max 3.009 ns; phases_retime 2.93 ns; phases_retime_lead 243.8 ns | met |
| ff_hot_wcs | ota | ota_a0 73.3 dB | met |
| ff_hot_wcs | regloop | regloop_ota 8.355 %; regloop_bias 8.344 % | met |
| ff_hot_wcs | switches | switch_s1 1.489 ns; switch_s2 93.05 Ohm; switch_s6 0.06695 ns | met |
| ff_hot_wcs | channel | function 0.1197 % of FS; gain 7.982 V/V; settling 120.9 ns; output_cm 0.5939 V; supply_current 402.7 uA | met |

Headroom (headroom bench, schematic operating points, V):

| corner | tail_margin_v | pair_margin_v | vcmi_sink_margin_v | vcmi_v |
|---|---|---|---|---|
| tt | 0.155 | 0.418 | 0.248 | 0.432 |
| ss_cold | 0.168 | 0.258 | 0.082 | 0.252 |
| ss_hot | 0.144 | 0.257 | 0.070 | 0.297 |
| ff_cold | 0.151 | 0.583 | 0.429 | 0.598 |
| ff_hot | 0.120 | 0.591 | 0.431 | 0.656 |
| ss_cold_hv | 0.196 | 0.461 | 0.289 | 0.459 |
| ff_hot_lv | 0.103 | 0.375 | 0.212 | 0.437 |
| ss_cold_bcs | 0.112 | 0.314 | 0.139 | 0.309 |
| ss_hot_bcs | 0.084 | 0.316 | 0.130 | 0.357 |
| ff_cold_wcs | 0.217 | 0.517 | 0.363 | 0.532 |
| ff_hot_wcs | 0.188 | 0.522 | 0.362 | 0.586 |

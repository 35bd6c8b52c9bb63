# Crossings

The short benches and the channel at the crossings of the specification's ranges that
the five sign-off corners leave out, with the core extracted. Written by crossings/table.py
from the runs of `make crossings` (crossings/snesense_crossings.toml) at commit b3d06de;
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
| ss_cold_hv | loop | pm_diff 90.31 deg; pm_cm 76.76 deg | met |
| ss_cold_hv | buffer | pm_buffer 70.83 deg; rz_gm2 1.308 to 1.357; buffer_idd 169.7 uA | met |
| ss_cold_hv | startup | startup 3.485 us | met |
| ss_cold_hv | phases | phases_lead 2.95 ns; phases_dead 3.12 ns; phases_dead_max 3.28 ns; phases_retime 3.072 ns; phases_retime_lead 243.2 ns | met |
| ss_cold_hv | ota | ota_a0 81.5 dB | met |
| ss_cold_hv | regloop | regloop_ota 17.11 %; regloop_bias 2.664 % | met |
| ss_cold_hv | switches | switch_s1 0.6798 ns; switch_s2 245.3 Ohm; switch_s6 0.2184 ns; cm_path 17.77 ns; s1_stress 1.004 | missed: s1_stress |
| ss_cold_hv | vcmi | vcmi_os_phi1 18.99 %; vcmi_os_phi2 8.068 %; vcmi_z 212.4 Ohm; vcmi_idd 36.76 uA | met |
| ss_cold_hv | channel | function 0.05072 % of FS; gain 7.992 V/V; settling 105.4 ns; output_cm 0.5949 V; supply_current 408.9 uA | met |
| ff_hot_lv | loop | pm_diff 87.69 deg; pm_cm 81.18 deg | met |
| ff_hot_lv | buffer | pm_buffer 62.55 deg; rz_gm2 0.8486 to 0.8732; buffer_idd 172.8 uA | met |
| ff_hot_lv | startup | startup 2.713 us | met |
| ff_hot_lv | phases | phases_lead 3.469 ns; phases_dead 3.744 ns; phases_dead_max 3.912 ns; phases_retime 3.785 ns; phases_retime_lead 241.9 ns | met |
| ff_hot_lv | ota | ota_a0 65.21 dB | met |
| ff_hot_lv | regloop | regloop_ota 8.404 %; regloop_bias 8.059 % | met |
| ff_hot_lv | switches | switch_s1 1.102 ns; switch_s2 183 Ohm; switch_s6 0.1248 ns; cm_path 29.06 ns; s1_stress 1.003 | missed: s1_stress |
| ff_hot_lv | vcmi | vcmi_os_phi1 26.11 %; vcmi_os_phi2 14.73 %; vcmi_z 322.1 Ohm; vcmi_idd 37.13 uA | met |
| ff_hot_lv | channel | function 0.2936 % of FS; gain 7.958 V/V; settling 111.5 ns; output_cm 0.5945 V; supply_current 408 uA | met |
| ss_cold_bcs | loop | pm_diff 87.85 deg; pm_cm 62.82 deg | met |
| ss_cold_bcs | buffer | pm_buffer 63 deg; rz_gm2 0.9725 to 1; buffer_idd 152.6 uA | met |
| ss_cold_bcs | startup | startup 2.047 us | met |
| ss_cold_bcs | phases | phases_lead 4.295 ns; phases_dead 4.594 ns; phases_dead_max 4.847 ns; phases_retime 4.486 ns; phases_retime_lead 239.9 ns | met |
| ss_cold_bcs | ota | ota_a0 75.66 dB | met |
| ss_cold_bcs | regloop | regloop_ota 16.94 %; regloop_bias 2.613 % | met |
| ss_cold_bcs | switches | switch_s1 1.126 ns; switch_s2 1290 Ohm; switch_s6 1.55 ns; cm_path 23.79 ns; s1_stress 1.006 | missed: s1_stress |
| ss_cold_bcs | vcmi | vcmi_os_phi1 21.5 %; vcmi_os_phi2 12.27 %; vcmi_z 230.1 Ohm; vcmi_idd 34.76 uA | met |
| ss_cold_bcs | channel | function 0.09668 % of FS; gain 7.986 V/V; settling 134.6 ns; output_cm 0.5952 V; supply_current 378 uA | met |
| ss_hot_bcs | loop | pm_diff 89.02 deg; pm_cm 73.51 deg | met |
| ss_hot_bcs | buffer | pm_buffer 62.89 deg; rz_gm2 0.7841 to 0.8074; buffer_idd 154.9 uA | met |
| ss_hot_bcs | startup | startup 1.68 us | met |
| ss_hot_bcs | phases | phases_lead 4.828 ns; phases_dead 5.169 ns; phases_dead_max 5.426 ns; phases_retime 5.094 ns; phases_retime_lead 238.8 ns | met |
| ss_hot_bcs | ota | ota_a0 66.86 dB | met |
| ss_hot_bcs | regloop | regloop_ota 13.07 %; regloop_bias 4.443 % | met |
| ss_hot_bcs | switches | switch_s1 1.256 ns; switch_s2 588 Ohm; switch_s6 0.4683 ns; cm_path 30.68 ns; s1_stress 1.006 | missed: s1_stress |
| ss_hot_bcs | vcmi | vcmi_os_phi1 24.94 %; vcmi_os_phi2 14.48 %; vcmi_z 328.1 Ohm; vcmi_idd 35.49 uA | met |
| ss_hot_bcs | channel | function 0.2457 % of FS; gain 7.965 V/V; settling 127.7 ns; output_cm 0.5948 V; supply_current 384.7 uA | met |
| ff_cold_wcs | loop | pm_diff 89.12 deg; pm_cm 82.46 deg | met |
| ff_cold_wcs | buffer | pm_buffer 70.62 deg; rz_gm2 1.406 to 1.458; buffer_idd 190.6 uA | met |
| ff_cold_wcs | startup | startup 3.88 us | met |
| ff_cold_wcs | phases | phases_lead 2.257 ns; phases_dead 2.398 ns; phases_dead_max 2.515 ns; phases_retime 2.445 ns; phases_retime_lead 244.7 ns | met |
| ff_cold_wcs | ota | ota_a0 81.79 dB | met |
| ff_cold_wcs | regloop | regloop_ota 15.89 %; regloop_bias 5.041 % | met |
| ff_cold_wcs | switches | switch_s1 0.6565 ns; switch_s2 105 Ohm; switch_s6 0.07791 ns; cm_path 17.2 ns; s1_stress 1.002 | missed: s1_stress |
| ff_cold_wcs | vcmi | vcmi_os_phi1 19.67 %; vcmi_os_phi2 8.489 %; vcmi_z 206.6 Ohm; vcmi_idd 38.5 uA | met |
| ff_cold_wcs | channel | function 0.04875 % of FS; gain 7.993 V/V; settling 97.5 ns; output_cm 0.5948 V; supply_current 434.2 uA | met |
| ff_hot_wcs | loop | pm_diff 88.08 deg; pm_cm 82.81 deg | met |
| ff_hot_wcs | buffer | pm_buffer 69.22 deg; rz_gm2 1.113 to 1.153; buffer_idd 186.2 uA | met |
| ff_hot_wcs | startup | startup 4.566 us | met |
| ff_hot_wcs | phases | phases_lead 2.697 ns; phases_dead 2.888 ns; phases_dead_max 3.007 ns; phases_retime 2.93 ns; phases_retime_lead 243.8 ns | met |
| ff_hot_wcs | ota | ota_a0 73.3 dB | met |
| ff_hot_wcs | regloop | regloop_ota 8.354 %; regloop_bias 8.335 % | met |
| ff_hot_wcs | switches | switch_s1 0.8169 ns; switch_s2 93.05 Ohm; switch_s6 0.06695 ns; cm_path 22.92 ns; s1_stress 1.002 | missed: s1_stress |
| ff_hot_wcs | vcmi | vcmi_os_phi1 22.4 %; vcmi_os_phi2 9.561 %; vcmi_z 301.6 Ohm; vcmi_idd 38.61 uA | met |
| ff_hot_wcs | channel | function 0.1198 % of FS; gain 7.982 V/V; settling 120.4 ns; output_cm 0.5938 V; supply_current 432.6 uA | met |

Headroom (headroom bench, schematic operating points, V):

| corner | tail_margin_v | pair_margin_v | vcmi_sink_margin_v | vcmi_src_margin_v | vcmi_v |
|---|---|---|---|---|---|
| tt | 0.166 | 0.407 | 0.236 | 0.182 | 0.421 |
| ss_cold | 0.182 | 0.244 | 0.067 | 0.068 | 0.238 |
| ss_hot | 0.153 | 0.248 | 0.059 | 0.059 | 0.287 |
| ff_cold | 0.162 | 0.572 | 0.418 | 0.177 | 0.588 |
| ff_hot | 0.126 | 0.584 | 0.423 | 0.118 | 0.649 |
| ss_cold_hv | 0.212 | 0.445 | 0.272 | 0.233 | 0.443 |
| ff_hot_lv | 0.108 | 0.370 | 0.206 | 0.112 | 0.432 |
| ss_cold_bcs | 0.130 | 0.296 | 0.119 | 0.124 | 0.291 |
| ss_hot_bcs | 0.098 | 0.302 | 0.114 | 0.105 | 0.343 |
| ff_cold_wcs | 0.222 | 0.511 | 0.356 | 0.234 | 0.526 |
| ff_hot_wcs | 0.189 | 0.521 | 0.360 | 0.138 | 0.586 |

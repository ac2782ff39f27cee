# Sign-off values

Written by `python -m model.signoff_record` from the sign-off run of commit 0db937d (2026-12-21 17:47 UTC). Every row of each configuration's `spec/values.csv` is listed with the verdict that signoff gave the row as a whole. The worst column marks the corner that the verdict names.

## sacpll

Verdict: SIGNOFF OPEN, from `build/signoff/sacpll/report.json`.

| Check | Status | Items |
|---|---|---|
| lock | pass | 2 |
| logic | n/a | 0 |
| liberty | n/a | 0 |
| arcs | n/a | 0 |
| reference | n/a | 0 |
| spec | open | 44 |
| rebuilt | n/a | 0 |
| goals | n/a | 0 |
| faults | pass | 3 |

| Row | Figure | Corner | Value | Unit | Limit | Verdict | Worst | Netlist |
|---|---|---|---|---|---|---|---|---|
| vco_low | vco.f_low_ghz | typical | 0.576639 | GHz | at most 0.8 | met |  | schematic |
| vco_low | vco.f_low_ghz | slow | 0.547396 | GHz | at most 0.8 | met |  | schematic |
| vco_low | vco.f_low_ghz | fast | 0.628121 | GHz | at most 0.8 | met | worst | schematic |
| vco_high | vco.f_high_ghz | typical | 1.52509 | GHz | at least 1.08 | met |  | schematic |
| vco_high | vco.f_high_ghz | slow | 1.26229 | GHz | at least 1.08 | met | worst | schematic |
| vco_high | vco.f_high_ghz | fast | 1.78514 | GHz | at least 1.08 | met |  | schematic |
| vco_overlap | vco.overlap_pct | typical | 66.101 | % | at least 10 | met |  | schematic |
| vco_overlap | vco.overlap_pct | slow | 52.1644 | % | at least 10 | met | worst | schematic |
| vco_overlap | vco.overlap_pct | fast | 72.941 | % | at least 10 | met |  | schematic |
| pump_mismatch | pump.mismatch_pct | typical | 0.122103 | % | at most 3 | met |  | schematic |
| pump_mismatch | pump.mismatch_pct | slow | 0.400939 | % | at most 3 | met | worst | schematic |
| pump_mismatch | pump.mismatch_pct | fast | 0.145851 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 1 | 0.238594 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 2 | 0.376912 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 3 | 0.388678 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 4 | 0.455845 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 5 | 0.812873 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 6 | 1.12158 | % | at most 3 | met | worst | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 7 | 0.231836 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 8 | 0.830196 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 9 | 0.310437 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 10 | 0.504033 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 11 | 0.388292 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 12 | 0.298447 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 13 | 0.34666 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 14 | 0.164263 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 15 | 0.595545 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 16 | 0.236556 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 17 | 0.177867 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 18 | 0.24751 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 19 | 0.298206 | % | at most 3 | met |  | schematic |
| pump_mismatch_samples | pump.mismatch_pct | typical sample 20 | 0.319557 | % | at most 3 | met |  | schematic |
| spur | spur.spur_dbc | typical | -100.73 | dBc | at most -35 | met |  | schematic |
| spur | spur.spur_dbc | slow | -90.89 | dBc | at most -35 | met | worst | schematic |
| spur | spur.spur_dbc | fast | -99.4 | dBc | at most -35 | met |  | schematic |
| spur_stretch | spur.spur_dbc | typical | -100.73 | dBc | at most -40 | met (stretch) |  | schematic |
| spur_stretch | spur.spur_dbc | slow | -90.89 | dBc | at most -40 | met (stretch) | worst | schematic |
| spur_stretch | spur.spur_dbc | fast | -99.4 | dBc | at most -40 | met (stretch) |  | schematic |
| bandwidth | model.bandwidth_mhz | typical | 1.8736 | MHz | at least 1.5, at most 2.5 | met |  | schematic |
| bandwidth | model.bandwidth_mhz | slow | 1.9427 | MHz | at least 1.5, at most 2.5 | met |  | schematic |
| bandwidth | model.bandwidth_mhz | fast | 1.7714 | MHz | at least 1.5, at most 2.5 | met | worst | schematic |
| peaking | model.peaking_db | typical | 1.041 | dB | at most 1.5 | met |  | schematic |
| peaking | model.peaking_db | slow | 0.844 | dB | at most 1.5 | met |  | schematic |
| peaking | model.peaking_db | fast | 1.329 | dB | at most 1.5 | met | worst | schematic |
| jitter | model.jitter_ps | slow | 72.892 | ps | at most 15 | unmet, pending | worst | schematic |
| jitter_stretch | model.jitter_ps | slow | 72.892 | ps | at most 10 | missed (stretch) | worst | schematic |
| lock_time | model.lock_time_us | typical | 13.2 | us | at most 15 | met | worst | schematic |
| lock_time | model.lock_time_us | slow | 13.2 | us | at most 15 | met |  | schematic |
| lock_time | model.lock_time_us | fast | 13.2 | us | at most 15 | met |  | schematic |
| lock_typical | loop.locked | typical | 1 |  | at least 1 | met | worst | schematic |
| lock_corners | loop.locked | typical | 1 |  | at least 1 | met | worst | schematic |
| lock_corners | loop.locked | slow | 1 |  | at least 1 | met |  | schematic |
| lock_corners | loop.locked | fast | 1 |  | at least 1 | met |  | schematic |
| static_phase_error | loop.phase_error_ps | typical | 26.66 | ps | at most 80 | met |  | schematic |
| static_phase_error | loop.phase_error_ps | slow | 61.73 | ps | at most 80 | met | worst | schematic |
| static_phase_error | loop.phase_error_ps | fast | 24.31 | ps | at most 80 | met |  | schematic |
| step_agreement | loop.step_error_pct | typical | 5.78 | % | at most 20 | met |  | schematic |
| step_agreement | loop.step_error_pct | slow | 5.64 | % | at most 20 | met |  | schematic |
| step_agreement | loop.step_error_pct | fast | 6.24 | % | at most 20 | met | worst | schematic |
| power | loop.power_mw | typical | 4.656 | mW | at most 20 | met | worst | schematic |
| duty_stretch | loop.duty_pct | typical | 49.1 | % | at least 45, at most 55 | met (stretch) |  | schematic |
| duty_stretch | loop.duty_pct | slow | 47.92 | % | at least 45, at most 55 | met (stretch) | worst | schematic |
| duty_stretch | loop.duty_pct | fast | 50.78 | % | at least 45, at most 55 | met (stretch) |  | schematic |
| logic_bench | logic.failures | typical | 0 |  | at most 0 | met | worst | configured |
| logic_checks | logic.checks | typical | 755 |  | at least 1 | met | worst | configured |
| logic_reset | reset.unknown_outputs | typical | 0 |  | at most 0 | met | worst | configured |
| flow_routing | flow.route_violations | typical | 0 |  | at most 0 | met | worst | configured |
| flow_setup_slow | flow.setup_slack_slow_ns | typical | 0.261 | ns | at least 0 | met | worst | configured |
| flow_hold_slow | flow.hold_slack_slow_ns | typical | 0.549 | ns | at least 0 | met | worst | configured |
| flow_setup_fast | flow.setup_slack_fast_ns | typical | 1.238 | ns | at least 0 | met | worst | configured |
| flow_hold_fast | flow.hold_slack_fast_ns | typical | 0.13 | ns | at least 0 | met | worst | configured |
| vco_drift | vco_drift.drift_ppm | typical | 14.4989 | ppm | at most 50 | met |  | schematic |
| vco_drift | vco_drift.drift_ppm | slow | 3.45295 | ppm | at most 50 | met |  | schematic |
| vco_drift | vco_drift.drift_ppm | fast | 15.298 | ppm | at most 50 | met | worst | schematic |
| div_top | vco_top.div_top_error | typical | 0 |  | at most 0.01 | met | worst | schematic |
| div_top | vco_top.div_top_error | slow | 0 |  | at most 0.01 | met |  | schematic |
| div_top | vco_top.div_top_error | fast | 0 |  | at most 0.01 | met |  | schematic |
| pump_idle_offset | pump.idle_offset_mv | typical | 4.51809 | mV | at most 20 | met |  | schematic |
| pump_idle_offset | pump.idle_offset_mv | slow | 7.01217 | mV | at most 20 | met | worst | schematic |
| pump_idle_offset | pump.idle_offset_mv | fast | 3.62117 | mV | at most 20 | met |  | schematic |
| div_count_top | divider.count_error_top | typical | 0 |  | at most 0 | met | worst | schematic |
| div_count_top | divider.count_error_top | slow | 0 |  | at most 0 | met |  | schematic |
| div_count_top | divider.count_error_top | fast | 0 |  | at most 0 | met |  | schematic |
| div_count_over | divider.count_error_over | typical | 0 |  | at most 0 | met | worst | schematic |
| div_count_over | divider.count_error_over | slow | 0 |  | at most 0 | met |  | schematic |
| div_count_over | divider.count_error_over | fast | 0 |  | at most 0 | met |  | schematic |
| div_count_low | divider.count_error_low | typical | 0 |  | at most 0 | met | worst | schematic |
| div_count_low | divider.count_error_low | slow | 0 |  | at most 0 | met |  | schematic |
| div_count_low | divider.count_error_low | fast | 0 |  | at most 0 | met |  | schematic |
| pfd_reset | digital.reset_ps | typical | 214.152 | ps | at least 150, at most 300 | met |  | schematic |
| pfd_reset | digital.reset_ps | slow | 271.744 | ps | at least 150, at most 300 | met |  | schematic |
| pfd_reset | digital.reset_ps | fast | 171.684 | ps | at least 150, at most 300 | met | worst | schematic |
| pfd_skew | digital.skew_ps | typical | 6.3165 | ps | at most 20 | met |  | schematic |
| pfd_skew | digital.skew_ps | slow | 9.87451 | ps | at most 20 | met | worst | schematic |
| pfd_skew | digital.skew_ps | fast | 5.33806 | ps | at most 20 | met |  | schematic |
| buf_rise | digital.rise_ps | typical | 63.2944 | ps | at most 100 | met |  | schematic |
| buf_rise | digital.rise_ps | slow | 75.1938 | ps | at most 100 | met | worst | schematic |
| buf_rise | digital.rise_ps | fast | 52.7987 | ps | at most 100 | met |  | schematic |
| buf_fall | digital.fall_ps | typical | 58.2134 | ps | at most 100 | met |  | schematic |
| buf_fall | digital.fall_ps | slow | 76.0976 | ps | at most 100 | met | worst | schematic |
| buf_fall | digital.fall_ps | fast | 43.2679 | ps | at most 100 | met |  | schematic |
| buf_duty | digital.duty_pct | typical | 51.4861 | % | at least 45, at most 55 | met |  | schematic |
| buf_duty | digital.duty_pct | slow | 51.4911 | % | at least 45, at most 55 | met | worst | schematic |
| buf_duty | digital.duty_pct | fast | 51.2878 | % | at least 45, at most 55 | met |  | schematic |
| bias_startup | bias.startup_us | typical | 0.1842 | us | at most 1 | met |  | schematic |
| bias_startup | bias.startup_us | slow | 0.1872 | us | at most 1 | met | worst | schematic |
| bias_startup | bias.startup_us | fast | 0.170034 | us | at most 1 | met |  | schematic |
| bias_startup_high | bias.startup_vdd_us | typical | 0.1025 | us | at most 1 | met |  | schematic |
| bias_startup_high | bias.startup_vdd_us | slow | 0.1125 | us | at most 1 | met | worst | schematic |
| bias_startup_high | bias.startup_vdd_us | fast | 0.0881817 | us | at most 1 | met |  | schematic |
| hold_current_up | bias.hold_current_up_ua | typical | 1981.07 | uA | at least 250 | met |  | schematic |
| hold_current_up | bias.hold_current_up_ua | slow | 1490.53 | uA | at least 250 | met | worst | schematic |
| hold_current_up | bias.hold_current_up_ua | fast | 2785.73 | uA | at least 250 | met |  | schematic |
| hold_current_down | bias.hold_current_dn_ua | typical | 1098.87 | uA | at least 250 | met |  | schematic |
| hold_current_down | bias.hold_current_dn_ua | slow | 799.465 | uA | at least 250 | met | worst | schematic |
| hold_current_down | bias.hold_current_dn_ua | fast | 1655.2 | uA | at least 250 | met |  | schematic |
| hold_slew_up | bias.hold_slew_up_us | typical | 0.402368 | us | at most 1 | met |  | schematic |
| hold_slew_up | bias.hold_slew_up_us | slow | 0.511092 | us | at most 1 | met | worst | schematic |
| hold_slew_up | bias.hold_slew_up_us | fast | 0.3175 | us | at most 1 | met |  | schematic |
| hold_slew_down | bias.hold_slew_dn_us | typical | 0.254389 | us | at most 1 | met | worst | schematic |
| hold_slew_down | bias.hold_slew_dn_us | slow | 0.2205 | us | at most 1 | met |  | schematic |
| hold_slew_down | bias.hold_slew_dn_us | fast | 0.2375 | us | at most 1 | met |  | schematic |
| hold_error | bias.hold_error_mv | typical | 1.72922 | mV | at most 5 | met |  | schematic |
| hold_error | bias.hold_error_mv | slow | 1.74764 | mV | at most 5 | met |  | schematic |
| hold_error | bias.hold_error_mv | fast | 1.91357 | mV | at most 5 | met | worst | schematic |
| hold_error_hot_low | bias.hold_error_mv | typical temp=125 vdd=1.71 | 1.72609 | mV | at most 5 | met |  | schematic |
| hold_error_hot_low | bias.hold_error_mv | slow temp=125 vdd=1.71 | 1.74764 | mV | at most 5 | met | worst | schematic |
| hold_error_hot_low | bias.hold_error_mv | fast temp=125 vdd=1.71 | 1.19086 | mV | at most 5 | met |  | schematic |
| dead_zone | spur.dead_zone_gain_ratio | typical | 1.0682 |  | at least 0.9, at most 1.1 | met |  | schematic |
| dead_zone | spur.dead_zone_gain_ratio | slow | 1.0804 |  | at least 0.9, at most 1.1 | met | worst | schematic |
| dead_zone | spur.dead_zone_gain_ratio | fast | 1.0797 |  | at least 0.9, at most 1.1 | met |  | schematic |
| band_drift | model.band_drift_margin_v | typical | 0.1284 | V | at least 0 | unmet, pending |  | schematic |
| band_drift | model.band_drift_margin_v | slow | 0.0508 | V | at least 0 | unmet, pending |  | schematic |
| band_drift | model.band_drift_margin_v | fast | -0.0144 | V | at least 0 | unmet, pending | worst | schematic |

## sacpll_cp

Verdict: SIGNOFF PASS, from `build/signoff/sacpll_cp/report.json`.

| Check | Status | Items |
|---|---|---|
| lock | pass | 2 |
| drc | pass | 1 |
| lvs | pass | 1 |
| pex | pass | 1 |
| lef | n/a | 0 |
| spec | pass | 2 |
| rebuilt | n/a | 0 |
| goals | n/a | 0 |
| faults | pass | 1 |

| Row | Figure | Corner | Value | Unit | Limit | Verdict | Worst | Netlist |
|---|---|---|---|---|---|---|---|---|
| pump_mismatch | pump.mismatch_pct | typical | 0.12211 | % | at most 3 | met |  | layout |
| pump_mismatch | pump.mismatch_pct | slow | 0.399914 | % | at most 3 | met | worst | layout |
| pump_mismatch | pump.mismatch_pct | fast | 0.149091 | % | at most 3 | met |  | layout |

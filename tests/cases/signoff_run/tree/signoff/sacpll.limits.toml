[[spec]]
name = "vco_low"
figure = "vco.f_low_ghz"
max = 0.8

[[spec]]
name = "vco_high"
figure = "vco.f_high_ghz"
min = 1.08

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 3

[[spec]]
name = "pump_mismatch_samples"
figure = "pump.mismatch_pct"
max = 3

[[spec]]
name = "spur"
figure = "spur.spur_dbc"
max = -35

[[spec]]
name = "spur_stretch"
figure = "spur.spur_dbc"
max = -40

[[spec]]
name = "static_phase_error"
figure = "loop.phase_error_ps"
max = 80

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 20

[[spec]]
name = "band_drift"
figure = "model.band_drift_margin_v"
min = 0

[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 3

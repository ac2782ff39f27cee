include = "signoff/sacpll.limits.toml"

[[spec]]
name = "pfd_reset"
figure = "digital.pfd_reset_ps"
min = 150
max = 300

include = "signoff/sacpll_cp.limits.toml"

include = "tests/cases/crossings/base.toml"

[[corner]]
name    = "hot_low"
process = "ff"
vdd     = 2.3
temp    = 105

[[spec]]
name   = "pae"
figure = "compression.pae_pct"
min    = "ten"

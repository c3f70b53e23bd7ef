# ------------------------------------------------------------------------------
# crossings.toml  two crossing corners for the table tests
# ------------------------------------------------------------------------------

include = "tests/cases/crossings/base.toml"

[[corner]]
name    = "hot_low"
process = "ff"
vdd     = 2.3
temp    = 105
hbt     = "bcs"

[[corner]]
name    = "cold_high"
process = "ss"
vdd     = 2.7
temp    = -40
res     = "wcs"

# ------------------------------------------------------------------------------
# rc.toml  a drawn cell extracted with resistance, for the core-rc record test
# ------------------------------------------------------------------------------

include = "tests/cases/crossings/crossings.toml"

[[cell]]
name       = "core"
layout     = "build/layout/core.gds"
schematic  = "build/core/core.spice"
parasitics = "rc"

include = "tests/cases/crossings/base.toml"

[[corner]
name = "hot_low"

include = "tests/cases/pool_limits.toml"

[[bench]
name = "ring"

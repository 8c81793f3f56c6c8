include = "tests/cases/pool_missing.toml"

[[bench]]
name = "ring"

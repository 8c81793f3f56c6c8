include = "tests/cases/pool_limits.toml"

[[bench]]
name = "ring"
command = "python3 benches/ring.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "no analog corner bears on it"

[[bench]]
name = "pump"
command = "python3 benches/pump.py"

include = "tests/cases/datasheet/bias_limits.toml"

[library]
cells = ["bias"]

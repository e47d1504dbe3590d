include = "tests/cases/datasheet/core_limits.toml"

[library]
cells = ["core"]

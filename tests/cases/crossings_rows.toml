# Rows for the crossings table test; the other half comes by include
include = "tests/cases/crossings_rows_limits.toml"

[[bench]]
name = "alpha"
deck = "benches/alpha.sp"

[[spec]]
name = "alpha_gap"
figure = "alpha.gap_ns"
min = 1
unit = "ns"
about = "Least gap, \"alpha\" bench"

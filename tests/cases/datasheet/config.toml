include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["bias", "core", "opamp"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "pedestal"
deck = "benches/pedestal.sp"
post = "tclsh benches/pedestal.tcl"

# own rows

[[spec]]
name = "gap"
figure = "phases.gap_min_ns"
min = 1
unit = "ns"
about = "Least break-before-make gap"
samples = 3

[[spec]]
name = "opamp_offset"
figure = "offset.offset_signed_mv"
max = 1.0
unit = "mV"
about = "Op-amp offset, sigma of the samples"
samples = 3
statistic = "sigma"

[[fault]]
patch = "tests/faults/startup_slip.patch"
fails = "spec:bias_startup_ramp"

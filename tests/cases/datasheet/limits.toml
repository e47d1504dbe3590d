# Limits for the datasheet table tests, in the form of the locked limits files

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[spec]]
name = "pedestal"
figure = "pedestal.pedestal_na"
max = 200
unit = "nA"
about = "Residual pedestal, 10 uA dark"
corners = ["tt", "slow", "fast"]
samples = 3

[[spec]]
name = "read_settling"
figure = "settle.settle_us"
max = 2
unit = "us"
about = "Read-phase settling"

[[spec]]
name = "active_power"
figure = "frame.active_mw"
max = 1.4
unit = "mW"
about = "Active power from both supplies"
corners = ["tt"]
reason = "the specification sets active power at typical"

[[spec]]
name = "function"
figure = "frame.read_ua"
min = 8.5
max = 11.5
unit = "uA"
about = "One frame, signal read at every corner"

[[spec]]
name = "noise"
figure = "noise.noise_na"
max = 15
unit = "nA"
about = "Input-referred noise # with a hash in the words"
stretch = true

[[spec]]
name = "droop"
figure = "droop.droop_na"
max = 50
unit = "nA"
about = "Hold droop over 100 us at 85 C"
at = {temp = 85}
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.agree_na"
max = 20
unit = "nA"
about = "Model against transistors on residual pedestal"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Sequencer bench with the model, failures"
corners = ["tt"]
reason = "the logic bench is a corner-free command bench"

# Limits half of the crossings table test's rows
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[spec]]
name = "beta_pedestal"
figure = "beta.pedestal_na"
max = 200
unit = "nA"
about = "Residual pedestal"
samples = 3

[[spec]]
name = "other"
figure = "gamma.x"
max = 1
about = "A row of a bench that the table does not run"

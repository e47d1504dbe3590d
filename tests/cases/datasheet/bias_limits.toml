kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "bias_startup"
figure = "startup.start_us"
max = 2
unit = "us"
about = "Bias start-up to within 1% of final, on the extracted bias"

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "read_settling"
figure = "settle.settle_us"
max = 2
unit = "us"
about = "Read-phase settling, on the extracted core"

# Rows of the datasheet tests: a min row, a max row, a row over samples and a row with both limits
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.0
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.9
temp = 85

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 2.1
temp = -40

[[spec]]
name = "gain"
figure = "sparam.s21_db"
min = 12
unit = "dB"
about = "forward gain at 2.44 GHz"

[[spec]]
name = "noise"
figure = "noise.nf_db"
max = 3.5
unit = "dB"
about = "noise figure at 2.44 GHz"

[[spec]]
name = "power"
figure = "function.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
samples = 3
about = "supply power, |mismatch| samples"

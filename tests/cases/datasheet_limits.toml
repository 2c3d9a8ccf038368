# Limits for the datasheet tests: three corners and one row of each kind
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "pout"
figure = "pout.pout_dbm"
min = -2
unit = "dBm"

[[spec]]
name = "inl"
figure = "codes.inl_lsb"
max = 0.75
unit = "LSB"
samples = 4

[[spec]]
name = "model_match"
figure = "model.amp_err_db"
max = 0.5
unit = "dB"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the bench runs the RTL once"

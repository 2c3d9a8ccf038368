# Configuration for the datasheet tests
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "stress"
figure = "pout.stress_max_v"
max = 1.65
unit = "V"

[[cell]]
name = "env_dac"
layout = "build/gds/env_dac.gds"
extracted = "build/merged/env_dac.spice"

[[cell]]
name = "fb_pair"
layout = "build/gds/fb_pair.gds"
extracted = "build/merged/fb_pair.spice"

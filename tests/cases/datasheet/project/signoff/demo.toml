# Demo configuration for the datasheet table tests
include = "signoff/demo.limits.toml"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "settling"
deck = "benches/settling.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "dnl"
command = "python3 scripts/dnl.py"
cell = ["fine_array"]

[[bench]]
name = "draws"
deck = "benches/draws.sp"

# Project rows
[[spec]]
name = "gain_mismatch"
figure = "gain.err_db"
min = -0.2
max = 0.2
unit = "dB"
at = {code = [255]}
samples = 3
corners = ["tt"]
reason = "a short mismatch run at the typical corner"
about = "gain error with mismatch"

[[spec]]
name = "unit_draws"
figure = "draws.c_bit5_ff"
statistic = "sigma/mean"
max = 0.0025
samples = 3
corners = ["tt"]
reason = "a spread over samples at the typical corner"
about = "spread of bit 5"

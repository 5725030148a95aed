# Demo limits for the datasheet table tests

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0

[[spec]]
name = "gain_error"
figure = "gain.err_db"
min = -0.2
max = 0.2
unit = "dB"
at = {code = [0, 255]}
about = "gain minus nominal (transistors)"

[[spec]]
name = "settling"
figure = "settling.t_settle_ns"
max = 240
unit = "ns"
about = "settling at code 255"

[[spec]]
name = "bias_running"
figure = "startup.iref_ua"
min = 2.0
unit = "uA"
about = "bias reference current"

[[spec]]
name = "thd"
figure = "thd.thd_dbc"
max = -66
unit = "dBc"
stretch = true
corners = ["tt"]
reason = "a long spectrum at the typical corner"
about = "THD | code 255"

[[spec]]
name = "dnl"
figure = "dnl.dnl_lsb"
max = 0.75
unit = "LSB"
samples = 10
about = "largest |DNL| (model)"

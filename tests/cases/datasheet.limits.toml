kind = "models"
kit = "sky130"

[[corner]]
name = "tt_027C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_125C_1v71"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff_n40C_1v89"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "band_high"
figure = "ring.f_high_ghz"
min = 1.2
unit = "GHz"

[[spec]]
name = "phase_error_pump"
figure = "pump.phase_error_ps"
max = 100
unit = "ps"
samples = 2
corners = ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
unit = "mW"
corners = ["tt_027C_1v80"]

[[spec]]
name = "band_high_wires2"
figure = "ring.f_high_ghz"
min = 1.2
unit = "GHz"
stretch = true
at = {wire_scale = 2}

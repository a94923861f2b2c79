# Small limits file for the datasheet table's tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0, wire_scale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {res_scale = 1.2, cap_scale = 1.2, wire_scale = 1.0}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {res_scale = 0.8, cap_scale = 0.8, wire_scale = 1.0}

[[spec]]
name = "prbs"
figure = "lane.errors"
max = 0
unit = "bits"
about = "PRBS7 errors after the preamble, transistor lane (schematic)"

[[spec]]
name = "bits_compared"
figure = "lane.bits_compared"
min = 127
unit = "bits"
about = "PRBS7 bits compared, transistor lane (schematic)"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 60
unit = "mV"
corners = ["ss"]
reason = "slow corner only"
about = "Eye height at the data-slicer inputs, transistor lane (schematic)"

[[spec]]
name = "lock"
figure = "model.lock_ui"
max = 28
unit = "UI"
about = "Lock after any phase step up to 0.45 UI (model)"

[[spec]]
name = "logic_bench"
figure = "rtl.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "no transistor corner"
about = "Failed checks of the self-checking bench (RTL)"

[[spec]]
name = "route"
figure = "flow.route_violations"
max = 0
unit = "violations"
corners = ["tt"]
reason = "the flow times its own corners"
about = "Violations of the routed logic"

[[spec]]
name = "prbs_double_wire"
figure = "lane.errors"
max = 0
unit = "bits"
corners = ["ss"]
at = {wire_scale = 2}
stretch = true
about = "PRBS7 errors with every wire load doubled, transistor lane (schematic)"

[[spec]]
name = "jitter_tolerance"
figure = "model.tolerance_uipp"
unit = "UIpp"
stretch = true
about = "Sinusoidal jitter tolerated at 400 MHz, no limit (model estimate)"

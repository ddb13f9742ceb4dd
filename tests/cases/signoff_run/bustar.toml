# Configuration of the margins and datasheet tests: three corners, a few rows of each kind

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, wires = 1}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.2, wires = 1}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.8, cscale = 0.8, wires = 1}

[[bench]]
name = "osc"
cell = ["ring_stage"]
command = "python3 benches/osc.py"

[[bench]]
name = "supply"
cell = ["ring_stage"]
command = "python3 benches/supply.py"

[[bench]]
name = "loop"
cell = ["core_inv"]
command = "python3 benches/loop.py"

[[bench]]
name = "lock"
cell = ["core_inv"]
command = "python3 benches/lock.py"

[[bench]]
name = "model"
cell = ["core_inv"]
command = "python3 benches/model.py"

[[bench]]
name = "buffer"
cell = "buf"
command = "python3 benches/buffer.py"

[[bench]]
name = "divider_start"
cell = ["div_inc"]
command = "python3 benches/divider_start.py"

[[bench]]
name = "modulator"
cell = ["sdm_fa"]
command = "python3 benches/modulator.py"

[[bench]]
name = "pump"
cell = ["cp"]
command = "python3 benches/pump.py"

[[bench]]
name = "pump_mc"
cell = ["cp"]
command = "python3 benches/pump.py --seeds 10"

[[bench]]
name = "pfd"
cell = ["pfd"]
command = "python3 benches/pfd.py"

[[bench]]
name = "lockwin"
cell = ["lockwin"]
command = "python3 benches/lockwin.py"

[[bench]]
name = "reset"
command = "python3 benches/logic_reset.py"
no_corners = "a zero-delay simulation in Icarus"

[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 1.6
unit = "GHz"
about = "lowest band at the bottom of the control window reaches 1.6 GHz"

[[spec]]
name = "band_overlap"
figure = "osc.overlap_pct"
min = 20
unit = "%"

[[spec]]
name = "restart_error"
figure = "osc.restart_err_ps"
min = -20
max = 20
unit = "ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 44
unit = "mW"
corners = ["tt"]
reason = "typical corner"

[[spec]]
name = "lock_settle"
figure = "lock.settle_ppm"
max = 100
unit = "ppm"

[[spec]]
name = "lock_count"
figure = "lock.count_errors"
max = 0

[[spec]]
name = "bw_low"
figure = "model.bw_min_mhz"
min = 1.125
unit = "MHz"

[[spec]]
name = "logic_reset"
figure = "reset.unknown_outputs"
max = 0
corners = ["tt"]
reason = "one corner"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "one corner"

[[spec]]
name = "jitter"
figure = "model.rj_ps"
max = 12
unit = "ps"
about = "random jitter estimate, 10 kHz to 100 MHz, at 2406.25 MHz"
corners = ["ss"]
reason = "slow corner"

[[spec]]
name = "jitter_stretch"
figure = "model.rj_ps"
max = 8
unit = "ps"
stretch = true
corners = ["ss"]
reason = "slow corner"

[[spec]]
name = "range_low_wires2"
figure = "osc.f_low_ghz"
max = 1.6
unit = "GHz"
at = {wires = 2}

[[spec]]
name = "band_overlap_wires2"
figure = "osc.overlap_pct"
min = 20
unit = "%"
at = {wires = 2}

[[spec]]
name = "power_wires2"
figure = "loop.power_mw"
max = 44
unit = "mW"
corners = ["tt"]
reason = "typical corner"
at = {wires = 2}

[[spec]]
name = "lock_settle_wires2"
figure = "lock.settle_ppm"
max = 100
unit = "ppm"
at = {wires = 2}

[[spec]]
name = "bw_low_wires2"
figure = "model.bw_min_mhz"
min = 1.125
unit = "MHz"
at = {wires = 2}

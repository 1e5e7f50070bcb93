[kit]
library = "sky130_fd_sc_hd"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
spice = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
mag = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/{cell}.mag"
verilog = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"
primitives = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef"

[build]
dir = "build"

[cells]
extracted = ["sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__xnor2_1"]
characterised = ["sky130_fd_sc_hd__nor2_1"]

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
kit_corner = "tt_025C_1v80"

[grid]
extra_slew_ns = [1.075]
probe_limit_pct = 5.0
probe_limit_ps = 2.0
base_limit_pct = 3.0
base_limit_ps = 1.2
screen_margin = 2.0
probe_rounds = 3

[shift]
# dVn and dVp of the shift runs, on every nFET and every pFET of a cell
levels_v = [0.0, 0.08, 0.16]
# fingers of one transistor see the same stress; a wider spread of their shifts is refused, because the
# group's mean shift then misses (four of the eight clkinv_8 nFETs at 0.15 V and four at 0.01 V: -10.4%)
finger_spread_v = 0.01
# the zero-shift runs carry 0 V gate sources and must repeat the fresh tables' values; the solver's
# scatter between the two netlists reached 0.15% (a21oi_2 rise slew at 0.023 ns and 0.5 fF)
zero_limit_pct = 0.5
zero_limit_ps = 0.5

# loads that join a pin's sub-grid, in pF, because the shift difference interpolated across them missed
# 5% or 2 ps at the 0.16 V shift corners (design review, case 24)
[shift.added_loads]
sky130_fd_sc_hd__nor2_1 = { A = [0.0377818], B = [0.0377818] }

[validation]
unseen = "tests/cases/unseen_shifts.toml"
# survivors of review draws, run beside the fixed list as a score; a miss stands in the pending list
review_draws = "tests/cases/review_draws.toml"
pending = "signoff/pending"
limit_pct = 5.0
limit_ps = 2.0

[report]
kit_median_limit_pct = 10.0

[leakage]
reference_gmin = 1e-21
relative_limit_pct = 1.0
floor_pw = 0.002

[measure]
settle_pct = 2.0
options = "klu method=gear reltol=1e-3"
op_options = "sparse reltol=1e-3"
gmin = 1e-18
print_fraction = 0.001
input_delay_ns = 0.05
sizing_resistance_kohm = 20.0
parasitic_ff = 5.0
settle_constants = 5.0

[pool]
workers = 1
points_per_deck = 200

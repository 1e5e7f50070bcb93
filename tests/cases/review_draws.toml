# Survivors of review draws: points of a fresh random draw of unseen shifts, by the method of
# scripts/draw_unseen.py, that missed the bound when they were drawn. Each keeps its seed, its exact
# values and what the review measured ("drawn"). `clockwear validate` runs them beside the fixed list of
# tests/cases/unseen_shifts.toml as a score, not as the gate: a survivor that misses stands in
# signoff/pending under clockwear:review-draw:SEED-NAME with its measured error. A point is never taken
# out of this list, and the fixed list is not changed by a draw.

# the review of a clean build of f144f5c: three draws of 40 points a cell (seeds 918273, 55501 and 770812);
# this was the one value of 1,572 that missed
[[point]]
name = "a21oi_2 drawn 23"
seed = 918273
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
side = {A2 = 1, B1 = 0}
input_edge = "rise"
slew_ns = 1.00736
load_pf = 0.010525
shifts_v = {X0 = 0.093, X1 = 0.117, X2 = 0.042, X3 = 0.0893, X4 = 0.138, X5 = 0.153, X6 = 0.1375, X7 = 0.112, X8 = 0.1119, X9 = 0.1531, X10 = 0.0453, X11 = 0.1172}
drawn = {build = "f144f5c", quantity = "delay", calculated_ps = 221.52, simulated_ps = 233.41}

# the shortest ring, three nor2_1 stages with the enable on A and the default wire and buffer; its ring_out
# net is not driven to the rail within half a period, which the tables cannot follow
cell = "sky130_fd_sc_hd__nor2_1"
stages = 3
enable_pin = "A"
wire_pf = 0.001
buffer = "sky130_fd_sc_hd__clkinv_8"
buffer_load_pf = 0.005
corner = "tt_125C_1v80"
mode = "oscillating"
cards = ["cards/pbti_ag.toml"]

[ages]
year10 = 315576000

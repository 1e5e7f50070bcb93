# Unseen-shift points of the calculator gate, written by scripts/draw_unseen.py with seed 20261220.
# The drawn points have a slew and a load between sub-grid points and a different shift on every
# device, the fingers of one transistor within 8 mV of each other. The named cases (with a case key)
# state the shifts that broke earlier plans. Do not edit: a point that misses stays in this list.

seed = 20261220

[[point]]
name = "nor2_1 drawn 1"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.112048
load_pf = 0.042166
side = {B = 0}
shifts_v = {X0 = 0.09, X1 = 0.096, X2 = 0.007, X3 = 0.029}

[[point]]
name = "nor2_1 drawn 2"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.018607
load_pf = 0.00114
side = {A = 0}
shifts_v = {X0 = 0.151, X1 = 0.076, X2 = 0.124, X3 = 0.039}

[[point]]
name = "nor2_1 drawn 3"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 0.154639
load_pf = 0.002023
side = {A = 0}
shifts_v = {X0 = 0.087, X1 = 0.04, X2 = 0.144, X3 = 0.025}

[[point]]
name = "nor2_1 drawn 4"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.014256
load_pf = 0.001169
side = {B = 0}
shifts_v = {X0 = 0.104, X1 = 0.109, X2 = 0.139, X3 = 0.118}

[[point]]
name = "nor2_1 drawn 5"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.076147
load_pf = 0.006191
side = {B = 0}
shifts_v = {X0 = 0.123, X1 = 0.088, X2 = 0.072, X3 = 0.041}

[[point]]
name = "nor2_1 drawn 6"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.244735
load_pf = 0.001027
side = {A = 0}
shifts_v = {X0 = 0.131, X1 = 0.032, X2 = 0.075, X3 = 0.05}

[[point]]
name = "nor2_1 drawn 7"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 0.014046
load_pf = 0.001704
side = {A = 0}
shifts_v = {X0 = 0.135, X1 = 0.148, X2 = 0.028, X3 = 0.021}

[[point]]
name = "nor2_1 drawn 8"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.035029
load_pf = 0.00091
side = {B = 0}
shifts_v = {X0 = 0.134, X1 = 0.042, X2 = 0.114, X3 = 0.059}

[[point]]
name = "nor2_1 drawn 9"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.04677
load_pf = 0.001744
side = {B = 0}
shifts_v = {X0 = 0.101, X1 = 0.022, X2 = 0.052, X3 = 0.121}

[[point]]
name = "nor2_1 drawn 10"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.10826
load_pf = 0.073641
side = {A = 0}
shifts_v = {X0 = 0.152, X1 = 0.07, X2 = 0.089, X3 = 0.144}

[[point]]
name = "nor2_1 drawn 11"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 1.101877
load_pf = 0.077386
side = {A = 0}
shifts_v = {X0 = 0.071, X1 = 0.012, X2 = 0.076, X3 = 0.14}

[[point]]
name = "nor2_1 drawn 12"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.020448
load_pf = 0.01028
side = {B = 0}
shifts_v = {X0 = 0.03, X1 = 0.023, X2 = 0.094, X3 = 0.131}

[[point]]
name = "nor2_1 drawn 13"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.035054
load_pf = 0.002035
side = {B = 0}
shifts_v = {X0 = 0.122, X1 = 0.061, X2 = 0.105, X3 = 0.092}

[[point]]
name = "nor2_1 drawn 14"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.174509
load_pf = 0.039636
side = {A = 0}
shifts_v = {X0 = 0.119, X1 = 0.11, X2 = 0.008, X3 = 0.068}

[[point]]
name = "nor2_1 drawn 15"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 0.080098
load_pf = 0.007177
side = {A = 0}
shifts_v = {X0 = 0.025, X1 = 0.131, X2 = 0.04, X3 = 0.144}

[[point]]
name = "nor2_1 drawn 16"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.835208
load_pf = 0.00479
side = {B = 0}
shifts_v = {X0 = 0.123, X1 = 0.087, X2 = 0.097, X3 = 0.141}

[[point]]
name = "nor2_1 drawn 17"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.216068
load_pf = 0.00172
side = {B = 0}
shifts_v = {X0 = 0.14, X1 = 0.125, X2 = 0.01, X3 = 0.147}

[[point]]
name = "nor2_1 drawn 18"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.029494
load_pf = 0.007519
side = {A = 0}
shifts_v = {X0 = 0.085, X1 = 0.146, X2 = 0.008, X3 = 0.118}

[[point]]
name = "nor2_1 drawn 19"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 0.0127
load_pf = 0.00768
side = {A = 0}
shifts_v = {X0 = 0.106, X1 = 0.115, X2 = 0.052, X3 = 0.152}

[[point]]
name = "nor2_1 drawn 20"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.445024
load_pf = 0.002051
side = {B = 0}
shifts_v = {X0 = 0.023, X1 = 0.063, X2 = 0.101, X3 = 0.092}

[[point]]
name = "a21oi_2 drawn 1"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A2"
input_edge = "rise"
slew_ns = 0.019488
load_pf = 0.073247
side = {A1 = 1, B1 = 0}
shifts_v = {X0 = 0.022, X1 = 0.032, X2 = 0.144, X3 = 0.0241, X4 = 0.051, X5 = 0.031, X6 = 0.0509, X7 = 0.133, X8 = 0.1327, X9 = 0.0291, X10 = 0.1443, X11 = 0.0304}

[[point]]
name = "a21oi_2 drawn 2"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A2"
input_edge = "fall"
slew_ns = 0.017586
load_pf = 0.002609
side = {A1 = 1, B1 = 0}
shifts_v = {X0 = 0.152, X1 = 0.11, X2 = 0.019, X3 = 0.1519, X4 = 0.121, X5 = 0.074, X6 = 0.1225, X7 = 0.132, X8 = 0.1344, X9 = 0.0757, X10 = 0.0168, X11 = 0.1121}

[[point]]
name = "a21oi_2 drawn 3"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "fall"
slew_ns = 0.460533
load_pf = 0.001364
side = {A1 = 0, A2 = 1}
shifts_v = {X0 = 0.075, X1 = 0.11, X2 = 0.054, X3 = 0.0722, X4 = 0.122, X5 = 0.134, X6 = 0.1225, X7 = 0.053, X8 = 0.0552, X9 = 0.131, X10 = 0.0562, X11 = 0.1081}

[[point]]
name = "a21oi_2 drawn 4"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "rise"
slew_ns = 0.047183
load_pf = 0.00204
side = {A1 = 0, A2 = 0}
shifts_v = {X0 = 0.059, X1 = 0.149, X2 = 0.036, X3 = 0.056, X4 = 0.106, X5 = 0.085, X6 = 0.1073, X7 = 0.067, X8 = 0.0642, X9 = 0.0824, X10 = 0.0375, X11 = 0.1466}

[[point]]
name = "a21oi_2 drawn 5"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "rise"
slew_ns = 0.216495
load_pf = 0.007801
side = {A1 = 1, A2 = 0}
shifts_v = {X0 = 0.096, X1 = 0.123, X2 = 0.011, X3 = 0.0986, X4 = 0.036, X5 = 0.076, X6 = 0.0348, X7 = 0.05, X8 = 0.0465, X9 = 0.0752, X10 = 0.0139, X11 = 0.1257}

[[point]]
name = "a21oi_2 drawn 6"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "fall"
slew_ns = 0.087652
load_pf = 0.007217
side = {A1 = 0, A2 = 0}
shifts_v = {X0 = 0.056, X1 = 0.016, X2 = 0.03, X3 = 0.0571, X4 = 0.149, X5 = 0.02, X6 = 0.1455, X7 = 0.132, X8 = 0.1314, X9 = 0.0172, X10 = 0.0326, X11 = 0.019}

[[point]]
name = "a21oi_2 drawn 7"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "rise"
slew_ns = 0.384309
load_pf = 0.002192
side = {A1 = 0, A2 = 1}
shifts_v = {X0 = 0.116, X1 = 0.07, X2 = 0.029, X3 = 0.117, X4 = 0.06, X5 = 0.056, X6 = 0.0629, X7 = 0.097, X8 = 0.101, X9 = 0.0582, X10 = 0.0319, X11 = 0.0661}

[[point]]
name = "a21oi_2 drawn 8"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
input_edge = "rise"
slew_ns = 0.085937
load_pf = 0.013602
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.06, X1 = 0.009, X2 = 0.14, X3 = 0.0582, X4 = 0.145, X5 = 0.016, X6 = 0.1473, X7 = 0.137, X8 = 0.134, X9 = 0.0149, X10 = 0.1414, X11 = 0.0071}

[[point]]
name = "a21oi_2 drawn 9"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
input_edge = "fall"
slew_ns = 0.839561
load_pf = 0.013524
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.012, X1 = 0.122, X2 = 0.098, X3 = 0.0145, X4 = 0.068, X5 = 0.013, X6 = 0.0709, X7 = 0.035, X8 = 0.0332, X9 = 0.0108, X10 = 0.0988, X11 = 0.1239}

[[point]]
name = "a21oi_2 drawn 10"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "fall"
slew_ns = 0.066126
load_pf = 0.085393
side = {A1 = 1, A2 = 0}
shifts_v = {X0 = 0.071, X1 = 0.12, X2 = 0.11, X3 = 0.0671, X4 = 0.036, X5 = 0.117, X6 = 0.0373, X7 = 0.152, X8 = 0.1497, X9 = 0.1208, X10 = 0.1075, X11 = 0.118}

[[point]]
name = "a21oi_2 drawn 11"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A2"
input_edge = "rise"
slew_ns = 0.017658
load_pf = 0.079602
side = {A1 = 1, B1 = 0}
shifts_v = {X0 = 0.107, X1 = 0.044, X2 = 0.087, X3 = 0.1048, X4 = 0.094, X5 = 0.059, X6 = 0.0975, X7 = 0.035, X8 = 0.0368, X9 = 0.0619, X10 = 0.0849, X11 = 0.0435}

[[point]]
name = "a21oi_2 drawn 12"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A2"
input_edge = "fall"
slew_ns = 0.54075
load_pf = 0.017979
side = {A1 = 1, B1 = 0}
shifts_v = {X0 = 0.112, X1 = 0.018, X2 = 0.144, X3 = 0.1133, X4 = 0.03, X5 = 0.113, X6 = 0.0264, X7 = 0.045, X8 = 0.0472, X9 = 0.1152, X10 = 0.1408, X11 = 0.0195}

[[point]]
name = "a21oi_2 drawn 13"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "fall"
slew_ns = 0.157941
load_pf = 0.002385
side = {A1 = 0, A2 = 1}
shifts_v = {X0 = 0.048, X1 = 0.106, X2 = 0.149, X3 = 0.0501, X4 = 0.042, X5 = 0.137, X6 = 0.0438, X7 = 0.087, X8 = 0.09, X9 = 0.1403, X10 = 0.1495, X11 = 0.103}

[[point]]
name = "a21oi_2 drawn 14"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "rise"
slew_ns = 1.157748
load_pf = 0.006664
side = {A1 = 0, A2 = 0}
shifts_v = {X0 = 0.122, X1 = 0.125, X2 = 0.092, X3 = 0.1183, X4 = 0.027, X5 = 0.043, X6 = 0.0267, X7 = 0.1, X8 = 0.0963, X9 = 0.0436, X10 = 0.0959, X11 = 0.1267}

[[point]]
name = "a21oi_2 drawn 15"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "rise"
slew_ns = 0.446962
load_pf = 0.00252
side = {A1 = 1, A2 = 0}
shifts_v = {X0 = 0.043, X1 = 0.153, X2 = 0.017, X3 = 0.0442, X4 = 0.107, X5 = 0.029, X6 = 0.1045, X7 = 0.075, X8 = 0.0724, X9 = 0.0309, X10 = 0.0153, X11 = 0.1525}

[[point]]
name = "a21oi_2 drawn 16"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "fall"
slew_ns = 0.019404
load_pf = 0.011903
side = {A1 = 0, A2 = 0}
shifts_v = {X0 = 0.017, X1 = 0.011, X2 = 0.025, X3 = 0.0174, X4 = 0.101, X5 = 0.129, X6 = 0.103, X7 = 0.147, X8 = 0.149, X9 = 0.1321, X10 = 0.0225, X11 = 0.0089}

[[point]]
name = "a21oi_2 drawn 17"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "rise"
slew_ns = 0.013039
load_pf = 0.002301
side = {A1 = 0, A2 = 1}
shifts_v = {X0 = 0.11, X1 = 0.048, X2 = 0.126, X3 = 0.1061, X4 = 0.01, X5 = 0.032, X6 = 0.0078, X7 = 0.074, X8 = 0.0731, X9 = 0.0319, X10 = 0.1299, X11 = 0.0499}

[[point]]
name = "a21oi_2 drawn 18"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
input_edge = "rise"
slew_ns = 0.047805
load_pf = 0.001081
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.019, X1 = 0.087, X2 = 0.042, X3 = 0.0166, X4 = 0.029, X5 = 0.024, X6 = 0.027, X7 = 0.155, X8 = 0.1544, X9 = 0.0231, X10 = 0.0404, X11 = 0.0836}

[[point]]
name = "a21oi_2 drawn 19"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
input_edge = "fall"
slew_ns = 0.018869
load_pf = 0.046625
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.093, X1 = 0.141, X2 = 0.091, X3 = 0.0955, X4 = 0.095, X5 = 0.018, X6 = 0.0941, X7 = 0.149, X8 = 0.1514, X9 = 0.0192, X10 = 0.0927, X11 = 0.1435}

[[point]]
name = "a21oi_2 drawn 20"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
input_edge = "fall"
slew_ns = 0.234222
load_pf = 0.002696
side = {A1 = 1, A2 = 0}
shifts_v = {X0 = 0.095, X1 = 0.054, X2 = 0.018, X3 = 0.0931, X4 = 0.047, X5 = 0.152, X6 = 0.046, X7 = 0.089, X8 = 0.0916, X9 = 0.155, X10 = 0.0154, X11 = 0.0539}

[[point]]
name = "o211ai_1 drawn 1"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "fall"
slew_ns = 0.073602
load_pf = 0.008423
side = {A1 = 0, A2 = 1, B1 = 1}
shifts_v = {X0 = 0.149, X1 = 0.143, X2 = 0.13, X3 = 0.023, X4 = 0.008, X5 = 0.106, X6 = 0.073, X7 = 0.01}

[[point]]
name = "o211ai_1 drawn 2"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "B1"
input_edge = "fall"
slew_ns = 0.093966
load_pf = 0.047347
side = {A1 = 1, A2 = 1, C1 = 1}
shifts_v = {X0 = 0.131, X1 = 0.012, X2 = 0.03, X3 = 0.154, X4 = 0.119, X5 = 0.108, X6 = 0.127, X7 = 0.106}

[[point]]
name = "o211ai_1 drawn 3"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "rise"
slew_ns = 0.490889
load_pf = 0.0015
side = {A1 = 1, A2 = 0, B1 = 1}
shifts_v = {X0 = 0.142, X1 = 0.03, X2 = 0.088, X3 = 0.055, X4 = 0.062, X5 = 0.129, X6 = 0.028, X7 = 0.058}

[[point]]
name = "o211ai_1 drawn 4"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "fall"
slew_ns = 0.428303
load_pf = 0.000925
side = {A1 = 1, A2 = 1, B1 = 1}
shifts_v = {X0 = 0.069, X1 = 0.115, X2 = 0.121, X3 = 0.035, X4 = 0.146, X5 = 0.128, X6 = 0.054, X7 = 0.132}

[[point]]
name = "o211ai_1 drawn 5"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "B1"
input_edge = "fall"
slew_ns = 0.029169
load_pf = 0.002119
side = {A1 = 0, A2 = 1, C1 = 1}
shifts_v = {X0 = 0.101, X1 = 0.084, X2 = 0.154, X3 = 0.061, X4 = 0.109, X5 = 0.123, X6 = 0.145, X7 = 0.07}

[[point]]
name = "o211ai_1 drawn 6"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "B1"
input_edge = "rise"
slew_ns = 1.155946
load_pf = 0.002283
side = {A1 = 0, A2 = 1, C1 = 1}
shifts_v = {X0 = 0.035, X1 = 0.12, X2 = 0.026, X3 = 0.036, X4 = 0.118, X5 = 0.144, X6 = 0.091, X7 = 0.054}

[[point]]
name = "o211ai_1 drawn 7"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "B1"
input_edge = "fall"
slew_ns = 0.100298
load_pf = 0.041642
side = {A1 = 1, A2 = 0, C1 = 1}
shifts_v = {X0 = 0.056, X1 = 0.089, X2 = 0.045, X3 = 0.068, X4 = 0.096, X5 = 0.134, X6 = 0.007, X7 = 0.043}

[[point]]
name = "o211ai_1 drawn 8"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "rise"
slew_ns = 0.232683
load_pf = 0.002014
side = {A1 = 1, A2 = 1, B1 = 1}
shifts_v = {X0 = 0.063, X1 = 0.152, X2 = 0.144, X3 = 0.098, X4 = 0.146, X5 = 0.124, X6 = 0.025, X7 = 0.115}

[[point]]
name = "o211ai_1 drawn 9"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "A1"
input_edge = "fall"
slew_ns = 0.473297
load_pf = 0.03263
side = {A2 = 0, B1 = 1, C1 = 1}
shifts_v = {X0 = 0.123, X1 = 0.045, X2 = 0.142, X3 = 0.137, X4 = 0.052, X5 = 0.138, X6 = 0.041, X7 = 0.14}

[[point]]
name = "o211ai_1 drawn 10"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "A2"
input_edge = "rise"
slew_ns = 0.106966
load_pf = 0.001993
side = {A1 = 0, B1 = 1, C1 = 1}
shifts_v = {X0 = 0.151, X1 = 0.152, X2 = 0.057, X3 = 0.093, X4 = 0.044, X5 = 0.071, X6 = 0.036, X7 = 0.124}

[[point]]
name = "o211ai_1 drawn 11"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "A2"
input_edge = "fall"
slew_ns = 0.012109
load_pf = 0.012631
side = {A1 = 0, B1 = 1, C1 = 1}
shifts_v = {X0 = 0.096, X1 = 0.093, X2 = 0.123, X3 = 0.033, X4 = 0.041, X5 = 0.066, X6 = 0.02, X7 = 0.042}

[[point]]
name = "o211ai_1 drawn 12"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "A1"
input_edge = "rise"
slew_ns = 1.230239
load_pf = 0.025685
side = {A2 = 0, B1 = 1, C1 = 1}
shifts_v = {X0 = 0.145, X1 = 0.152, X2 = 0.147, X3 = 0.098, X4 = 0.034, X5 = 0.091, X6 = 0.075, X7 = 0.133}

[[point]]
name = "o211ai_1 drawn 13"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "rise"
slew_ns = 0.167641
load_pf = 0.001238
side = {A1 = 0, A2 = 1, B1 = 1}
shifts_v = {X0 = 0.136, X1 = 0.054, X2 = 0.034, X3 = 0.012, X4 = 0.015, X5 = 0.037, X6 = 0.066, X7 = 0.027}

[[point]]
name = "o211ai_1 drawn 14"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "B1"
input_edge = "rise"
slew_ns = 0.17081
load_pf = 0.048295
side = {A1 = 1, A2 = 0, C1 = 1}
shifts_v = {X0 = 0.033, X1 = 0.154, X2 = 0.071, X3 = 0.116, X4 = 0.122, X5 = 0.094, X6 = 0.134, X7 = 0.151}

[[point]]
name = "o211ai_1 drawn 15"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "B1"
input_edge = "rise"
slew_ns = 0.914956
load_pf = 0.005488
side = {A1 = 1, A2 = 1, C1 = 1}
shifts_v = {X0 = 0.006, X1 = 0.049, X2 = 0.12, X3 = 0.034, X4 = 0.125, X5 = 0.097, X6 = 0.055, X7 = 0.108}

[[point]]
name = "o211ai_1 drawn 16"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "fall"
slew_ns = 0.014173
load_pf = 0.006522
side = {A1 = 1, A2 = 0, B1 = 1}
shifts_v = {X0 = 0.106, X1 = 0.108, X2 = 0.125, X3 = 0.135, X4 = 0.041, X5 = 0.068, X6 = 0.138, X7 = 0.134}

[[point]]
name = "o211ai_1 drawn 17"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "fall"
slew_ns = 0.018255
load_pf = 0.002368
side = {A1 = 0, A2 = 1, B1 = 1}
shifts_v = {X0 = 0.152, X1 = 0.054, X2 = 0.143, X3 = 0.069, X4 = 0.052, X5 = 0.114, X6 = 0.139, X7 = 0.072}

[[point]]
name = "o211ai_1 drawn 18"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "B1"
input_edge = "fall"
slew_ns = 1.025091
load_pf = 0.001905
side = {A1 = 1, A2 = 1, C1 = 1}
shifts_v = {X0 = 0.093, X1 = 0.12, X2 = 0.055, X3 = 0.151, X4 = 0.112, X5 = 0.039, X6 = 0.092, X7 = 0.062}

[[point]]
name = "o211ai_1 drawn 19"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "rise"
slew_ns = 0.17806
load_pf = 0.002296
side = {A1 = 1, A2 = 0, B1 = 1}
shifts_v = {X0 = 0.063, X1 = 0.104, X2 = 0.085, X3 = 0.139, X4 = 0.096, X5 = 0.062, X6 = 0.052, X7 = 0.149}

[[point]]
name = "o211ai_1 drawn 20"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "C1"
input_edge = "fall"
slew_ns = 0.420587
load_pf = 0.067907
side = {A1 = 1, A2 = 1, B1 = 1}
shifts_v = {X0 = 0.127, X1 = 0.007, X2 = 0.047, X3 = 0.058, X4 = 0.124, X5 = 0.014, X6 = 0.023, X7 = 0.101}

[[point]]
name = "mux2i_1 drawn 1"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A1"
input_edge = "fall"
slew_ns = 0.0441
load_pf = 0.001521
side = {A0 = 1, S = 1}
shifts_v = {X0 = 0.051, X1 = 0.04, X2 = 0.141, X3 = 0.124, X4 = 0.071, X5 = 0.025, X6 = 0.092, X7 = 0.116, X8 = 0.126, X9 = 0.14}

[[point]]
name = "mux2i_1 drawn 2"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A1"
input_edge = "fall"
slew_ns = 0.439871
load_pf = 0.001246
side = {A0 = 0, S = 1}
shifts_v = {X0 = 0.022, X1 = 0.007, X2 = 0.143, X3 = 0.062, X4 = 0.027, X5 = 0.049, X6 = 0.023, X7 = 0.019, X8 = 0.072, X9 = 0.015}

[[point]]
name = "mux2i_1 drawn 3"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
input_edge = "fall"
slew_ns = 0.044966
load_pf = 0.061756
side = {A0 = 1, A1 = 0}
shifts_v = {X0 = 0.134, X1 = 0.152, X2 = 0.039, X3 = 0.067, X4 = 0.06, X5 = 0.076, X6 = 0.099, X7 = 0.103, X8 = 0.095, X9 = 0.089}

[[point]]
name = "mux2i_1 drawn 4"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
input_edge = "rise"
slew_ns = 1.100712
load_pf = 0.008548
side = {A1 = 0, S = 0}
shifts_v = {X0 = 0.028, X1 = 0.117, X2 = 0.109, X3 = 0.112, X4 = 0.113, X5 = 0.008, X6 = 0.015, X7 = 0.105, X8 = 0.027, X9 = 0.047}

[[point]]
name = "mux2i_1 drawn 5"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
input_edge = "rise"
slew_ns = 0.014301
load_pf = 0.007319
side = {A0 = 0, A1 = 1}
shifts_v = {X0 = 0.074, X1 = 0.013, X2 = 0.092, X3 = 0.113, X4 = 0.132, X5 = 0.016, X6 = 0.043, X7 = 0.142, X8 = 0.086, X9 = 0.129}

[[point]]
name = "mux2i_1 drawn 6"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
input_edge = "rise"
slew_ns = 0.037757
load_pf = 0.044846
side = {A1 = 1, S = 0}
shifts_v = {X0 = 0.042, X1 = 0.124, X2 = 0.044, X3 = 0.047, X4 = 0.016, X5 = 0.05, X6 = 0.152, X7 = 0.07, X8 = 0.11, X9 = 0.119}

[[point]]
name = "mux2i_1 drawn 7"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
input_edge = "fall"
slew_ns = 0.162548
load_pf = 0.001749
side = {A0 = 0, A1 = 1}
shifts_v = {X0 = 0.136, X1 = 0.127, X2 = 0.034, X3 = 0.064, X4 = 0.006, X5 = 0.07, X6 = 0.1, X7 = 0.144, X8 = 0.014, X9 = 0.039}

[[point]]
name = "mux2i_1 drawn 8"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A1"
input_edge = "rise"
slew_ns = 0.019761
load_pf = 0.002292
side = {A0 = 0, S = 1}
shifts_v = {X0 = 0.067, X1 = 0.086, X2 = 0.016, X3 = 0.095, X4 = 0.109, X5 = 0.114, X6 = 0.017, X7 = 0.007, X8 = 0.063, X9 = 0.155}

[[point]]
name = "mux2i_1 drawn 9"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
input_edge = "fall"
slew_ns = 0.202516
load_pf = 0.029909
side = {A1 = 0, S = 0}
shifts_v = {X0 = 0.067, X1 = 0.035, X2 = 0.154, X3 = 0.016, X4 = 0.099, X5 = 0.01, X6 = 0.033, X7 = 0.058, X8 = 0.151, X9 = 0.084}

[[point]]
name = "mux2i_1 drawn 10"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
input_edge = "fall"
slew_ns = 0.073637
load_pf = 0.004813
side = {A1 = 1, S = 0}
shifts_v = {X0 = 0.052, X1 = 0.121, X2 = 0.044, X3 = 0.133, X4 = 0.062, X5 = 0.008, X6 = 0.041, X7 = 0.042, X8 = 0.053, X9 = 0.017}

[[point]]
name = "mux2i_1 drawn 11"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A1"
input_edge = "rise"
slew_ns = 0.044209
load_pf = 0.001283
side = {A0 = 1, S = 1}
shifts_v = {X0 = 0.007, X1 = 0.038, X2 = 0.072, X3 = 0.074, X4 = 0.009, X5 = 0.121, X6 = 0.139, X7 = 0.071, X8 = 0.14, X9 = 0.048}

[[point]]
name = "mux2i_1 drawn 12"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
input_edge = "rise"
slew_ns = 0.0646
load_pf = 0.048188
side = {A0 = 1, A1 = 0}
shifts_v = {X0 = 0.115, X1 = 0.052, X2 = 0.074, X3 = 0.088, X4 = 0.092, X5 = 0.04, X6 = 0.142, X7 = 0.086, X8 = 0.145, X9 = 0.049}

[[point]]
name = "mux2i_1 drawn 13"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A1"
input_edge = "fall"
slew_ns = 0.066371
load_pf = 0.001786
side = {A0 = 1, S = 1}
shifts_v = {X0 = 0.006, X1 = 0.029, X2 = 0.061, X3 = 0.103, X4 = 0.033, X5 = 0.105, X6 = 0.131, X7 = 0.04, X8 = 0.101, X9 = 0.089}

[[point]]
name = "mux2i_1 drawn 14"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A1"
input_edge = "fall"
slew_ns = 1.113575
load_pf = 0.001673
side = {A0 = 0, S = 1}
shifts_v = {X0 = 0.127, X1 = 0.055, X2 = 0.044, X3 = 0.108, X4 = 0.03, X5 = 0.037, X6 = 0.148, X7 = 0.14, X8 = 0.035, X9 = 0.152}

[[point]]
name = "mux2i_1 drawn 15"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
input_edge = "fall"
slew_ns = 0.029423
load_pf = 0.006794
side = {A0 = 1, A1 = 0}
shifts_v = {X0 = 0.112, X1 = 0.122, X2 = 0.103, X3 = 0.121, X4 = 0.041, X5 = 0.107, X6 = 0.135, X7 = 0.089, X8 = 0.102, X9 = 0.149}

[[point]]
name = "mux2i_1 drawn 16"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
input_edge = "rise"
slew_ns = 0.239739
load_pf = 0.001377
side = {A1 = 0, S = 0}
shifts_v = {X0 = 0.016, X1 = 0.109, X2 = 0.084, X3 = 0.115, X4 = 0.144, X5 = 0.021, X6 = 0.067, X7 = 0.007, X8 = 0.03, X9 = 0.044}

[[point]]
name = "mux2i_1 drawn 17"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
input_edge = "rise"
slew_ns = 1.104399
load_pf = 0.007446
side = {A0 = 0, A1 = 1}
shifts_v = {X0 = 0.072, X1 = 0.073, X2 = 0.094, X3 = 0.137, X4 = 0.108, X5 = 0.048, X6 = 0.033, X7 = 0.125, X8 = 0.136, X9 = 0.02}

[[point]]
name = "mux2i_1 drawn 18"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
input_edge = "rise"
slew_ns = 0.43165
load_pf = 0.033693
side = {A1 = 1, S = 0}
shifts_v = {X0 = 0.15, X1 = 0.13, X2 = 0.011, X3 = 0.073, X4 = 0.143, X5 = 0.151, X6 = 0.119, X7 = 0.135, X8 = 0.105, X9 = 0.126}

[[point]]
name = "mux2i_1 drawn 19"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
input_edge = "fall"
slew_ns = 0.048532
load_pf = 0.001803
side = {A0 = 0, A1 = 1}
shifts_v = {X0 = 0.036, X1 = 0.053, X2 = 0.089, X3 = 0.098, X4 = 0.128, X5 = 0.035, X6 = 0.018, X7 = 0.059, X8 = 0.063, X9 = 0.073}

[[point]]
name = "mux2i_1 drawn 20"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A1"
input_edge = "rise"
slew_ns = 1.210082
load_pf = 0.005725
side = {A0 = 0, S = 1}
shifts_v = {X0 = 0.042, X1 = 0.034, X2 = 0.088, X3 = 0.008, X4 = 0.137, X5 = 0.04, X6 = 0.053, X7 = 0.126, X8 = 0.028, X9 = 0.022}

[[point]]
name = "xnor2_1 drawn 1"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.801173
load_pf = 0.002084
side = {B = 0}
shifts_v = {X0 = 0.028, X1 = 0.154, X2 = 0.057, X3 = 0.053, X4 = 0.046, X5 = 0.102, X6 = 0.09, X7 = 0.091, X8 = 0.064, X9 = 0.067}

[[point]]
name = "xnor2_1 drawn 2"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.036192
load_pf = 0.005967
side = {B = 1}
shifts_v = {X0 = 0.042, X1 = 0.031, X2 = 0.05, X3 = 0.138, X4 = 0.069, X5 = 0.061, X6 = 0.06, X7 = 0.039, X8 = 0.13, X9 = 0.14}

[[point]]
name = "xnor2_1 drawn 3"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.019802
load_pf = 0.039351
side = {B = 1}
shifts_v = {X0 = 0.124, X1 = 0.119, X2 = 0.044, X3 = 0.148, X4 = 0.071, X5 = 0.012, X6 = 0.054, X7 = 0.086, X8 = 0.15, X9 = 0.025}

[[point]]
name = "xnor2_1 drawn 4"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.554417
load_pf = 0.007372
side = {A = 1}
shifts_v = {X0 = 0.101, X1 = 0.113, X2 = 0.044, X3 = 0.134, X4 = 0.031, X5 = 0.068, X6 = 0.099, X7 = 0.116, X8 = 0.092, X9 = 0.087}

[[point]]
name = "xnor2_1 drawn 5"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 0.096643
load_pf = 0.042759
side = {A = 0}
shifts_v = {X0 = 0.154, X1 = 0.084, X2 = 0.037, X3 = 0.05, X4 = 0.145, X5 = 0.044, X6 = 0.016, X7 = 0.046, X8 = 0.139, X9 = 0.033}

[[point]]
name = "xnor2_1 drawn 6"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 0.018884
load_pf = 0.058921
side = {A = 1}
shifts_v = {X0 = 0.084, X1 = 0.108, X2 = 0.074, X3 = 0.128, X4 = 0.067, X5 = 0.136, X6 = 0.107, X7 = 0.048, X8 = 0.089, X9 = 0.144}

[[point]]
name = "xnor2_1 drawn 7"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.575501
load_pf = 0.005385
side = {A = 0}
shifts_v = {X0 = 0.091, X1 = 0.142, X2 = 0.026, X3 = 0.06, X4 = 0.092, X5 = 0.064, X6 = 0.058, X7 = 0.07, X8 = 0.125, X9 = 0.127}

[[point]]
name = "xnor2_1 drawn 8"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.074481
load_pf = 0.001989
side = {B = 0}
shifts_v = {X0 = 0.016, X1 = 0.124, X2 = 0.119, X3 = 0.056, X4 = 0.109, X5 = 0.125, X6 = 0.144, X7 = 0.126, X8 = 0.068, X9 = 0.07}

[[point]]
name = "xnor2_1 drawn 9"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.196194
load_pf = 0.008789
side = {B = 0}
shifts_v = {X0 = 0.125, X1 = 0.091, X2 = 0.086, X3 = 0.052, X4 = 0.133, X5 = 0.037, X6 = 0.044, X7 = 0.103, X8 = 0.057, X9 = 0.07}

[[point]]
name = "xnor2_1 drawn 10"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.161316
load_pf = 0.038918
side = {B = 1}
shifts_v = {X0 = 0.096, X1 = 0.043, X2 = 0.028, X3 = 0.133, X4 = 0.057, X5 = 0.017, X6 = 0.121, X7 = 0.063, X8 = 0.019, X9 = 0.074}

[[point]]
name = "xnor2_1 drawn 11"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.518337
load_pf = 0.040179
side = {B = 1}
shifts_v = {X0 = 0.138, X1 = 0.105, X2 = 0.012, X3 = 0.014, X4 = 0.033, X5 = 0.12, X6 = 0.115, X7 = 0.021, X8 = 0.02, X9 = 0.132}

[[point]]
name = "xnor2_1 drawn 12"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.377702
load_pf = 0.001897
side = {A = 1}
shifts_v = {X0 = 0.088, X1 = 0.031, X2 = 0.089, X3 = 0.04, X4 = 0.147, X5 = 0.093, X6 = 0.024, X7 = 0.104, X8 = 0.011, X9 = 0.121}

[[point]]
name = "xnor2_1 drawn 13"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 0.444903
load_pf = 0.049576
side = {A = 0}
shifts_v = {X0 = 0.104, X1 = 0.034, X2 = 0.087, X3 = 0.048, X4 = 0.049, X5 = 0.153, X6 = 0.065, X7 = 0.154, X8 = 0.008, X9 = 0.135}

[[point]]
name = "xnor2_1 drawn 14"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "rise"
slew_ns = 0.030254
load_pf = 0.034764
side = {A = 1}
shifts_v = {X0 = 0.024, X1 = 0.058, X2 = 0.011, X3 = 0.074, X4 = 0.018, X5 = 0.048, X6 = 0.063, X7 = 0.051, X8 = 0.031, X9 = 0.109}

[[point]]
name = "xnor2_1 drawn 15"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.01565
load_pf = 0.009757
side = {A = 0}
shifts_v = {X0 = 0.016, X1 = 0.092, X2 = 0.064, X3 = 0.128, X4 = 0.051, X5 = 0.144, X6 = 0.095, X7 = 0.124, X8 = 0.154, X9 = 0.116}

[[point]]
name = "xnor2_1 drawn 16"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.090359
load_pf = 0.001661
side = {B = 0}
shifts_v = {X0 = 0.037, X1 = 0.106, X2 = 0.013, X3 = 0.09, X4 = 0.135, X5 = 0.03, X6 = 0.023, X7 = 0.051, X8 = 0.147, X9 = 0.152}

[[point]]
name = "xnor2_1 drawn 17"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.229458
load_pf = 0.002094
side = {B = 0}
shifts_v = {X0 = 0.033, X1 = 0.089, X2 = 0.042, X3 = 0.12, X4 = 0.088, X5 = 0.147, X6 = 0.019, X7 = 0.056, X8 = 0.132, X9 = 0.106}

[[point]]
name = "xnor2_1 drawn 18"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "rise"
slew_ns = 0.245615
load_pf = 0.011887
side = {B = 1}
shifts_v = {X0 = 0.145, X1 = 0.09, X2 = 0.133, X3 = 0.122, X4 = 0.097, X5 = 0.07, X6 = 0.015, X7 = 0.137, X8 = 0.1, X9 = 0.041}

[[point]]
name = "xnor2_1 drawn 19"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
input_edge = "fall"
slew_ns = 0.999753
load_pf = 0.001339
side = {B = 1}
shifts_v = {X0 = 0.137, X1 = 0.089, X2 = 0.029, X3 = 0.052, X4 = 0.006, X5 = 0.104, X6 = 0.021, X7 = 0.107, X8 = 0.045, X9 = 0.017}

[[point]]
name = "xnor2_1 drawn 20"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
input_edge = "fall"
slew_ns = 0.110452
load_pf = 0.026549
side = {A = 1}
shifts_v = {X0 = 0.073, X1 = 0.011, X2 = 0.058, X3 = 0.013, X4 = 0.041, X5 = 0.021, X6 = 0.023, X7 = 0.087, X8 = 0.148, X9 = 0.049}

[[point]]
name = "clkinv_8 drawn 1"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.538456
load_pf = 0.027653
side = {}
shifts_v = {X0 = 0.035, X1 = 0.15, X2 = 0.0357, X3 = 0.0377, X4 = 0.1462, X5 = 0.1516, X6 = 0.1503, X7 = 0.0314, X8 = 0.1463, X9 = 0.0342, X10 = 0.1504, X11 = 0.1478, X12 = 0.0313, X13 = 0.1479, X14 = 0.1524, X15 = 0.0375, X16 = 0.1538, X17 = 0.1532, X18 = 0.1467, X19 = 0.0372}

[[point]]
name = "clkinv_8 drawn 2"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.047225
load_pf = 0.022507
side = {}
shifts_v = {X0 = 0.103, X1 = 0.094, X2 = 0.1004, X3 = 0.1062, X4 = 0.0941, X5 = 0.0904, X6 = 0.0916, X7 = 0.1041, X8 = 0.0945, X9 = 0.1048, X10 = 0.0936, X11 = 0.0956, X12 = 0.1021, X13 = 0.0911, X14 = 0.0969, X15 = 0.099, X16 = 0.0917, X17 = 0.0952, X18 = 0.0905, X19 = 0.1033}

[[point]]
name = "clkinv_8 drawn 3"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.578473
load_pf = 0.753427
side = {}
shifts_v = {X0 = 0.13, X1 = 0.021, X2 = 0.1323, X3 = 0.1276, X4 = 0.0173, X5 = 0.0194, X6 = 0.0179, X7 = 0.1289, X8 = 0.0237, X9 = 0.1305, X10 = 0.0233, X11 = 0.019, X12 = 0.129, X13 = 0.0226, X14 = 0.022, X15 = 0.1265, X16 = 0.0218, X17 = 0.0191, X18 = 0.0242, X19 = 0.134}

[[point]]
name = "clkinv_8 drawn 4"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.170293
load_pf = 0.002552
side = {}
shifts_v = {X0 = 0.046, X1 = 0.058, X2 = 0.0434, X3 = 0.0476, X4 = 0.0572, X5 = 0.0615, X6 = 0.0573, X7 = 0.0482, X8 = 0.0551, X9 = 0.0424, X10 = 0.0567, X11 = 0.0563, X12 = 0.0493, X13 = 0.0561, X14 = 0.0603, X15 = 0.0451, X16 = 0.0555, X17 = 0.0571, X18 = 0.0585, X19 = 0.0431}

[[point]]
name = "clkinv_8 drawn 5"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.013245
load_pf = 0.043732
side = {}
shifts_v = {X0 = 0.009, X1 = 0.051, X2 = 0.0116, X3 = 0.0053, X4 = 0.0516, X5 = 0.0475, X6 = 0.0521, X7 = 0.0082, X8 = 0.0532, X9 = 0.0103, X10 = 0.0509, X11 = 0.0522, X12 = 0.0098, X13 = 0.0543, X14 = 0.0518, X15 = 0.0127, X16 = 0.0531, X17 = 0.0546, X18 = 0.0537, X19 = 0.0055}

[[point]]
name = "clkinv_8 drawn 6"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.440286
load_pf = 0.603385
side = {}
shifts_v = {X0 = 0.009, X1 = 0.032, X2 = 0.0072, X3 = 0.0053, X4 = 0.0283, X5 = 0.0357, X6 = 0.0285, X7 = 0.0096, X8 = 0.0315, X9 = 0.006, X10 = 0.0347, X11 = 0.031, X12 = 0.0061, X13 = 0.0281, X14 = 0.0328, X15 = 0.0062, X16 = 0.0298, X17 = 0.0287, X18 = 0.0301, X19 = 0.0092}

[[point]]
name = "clkinv_8 drawn 7"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.01635
load_pf = 0.002346
side = {}
shifts_v = {X0 = 0.063, X1 = 0.142, X2 = 0.0653, X3 = 0.0619, X4 = 0.1409, X5 = 0.1382, X6 = 0.1397, X7 = 0.0593, X8 = 0.1446, X9 = 0.066, X10 = 0.1416, X11 = 0.145, X12 = 0.0664, X13 = 0.1394, X14 = 0.1432, X15 = 0.0667, X16 = 0.1441, X17 = 0.1438, X18 = 0.146, X19 = 0.0607}

[[point]]
name = "clkinv_8 drawn 8"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.089593
load_pf = 0.061072
side = {}
shifts_v = {X0 = 0.04, X1 = 0.042, X2 = 0.0425, X3 = 0.0426, X4 = 0.0455, X5 = 0.0405, X6 = 0.0391, X7 = 0.0409, X8 = 0.0404, X9 = 0.0389, X10 = 0.0431, X11 = 0.0433, X12 = 0.0362, X13 = 0.0456, X14 = 0.0402, X15 = 0.0375, X16 = 0.0399, X17 = 0.0418, X18 = 0.0435, X19 = 0.0406}

[[point]]
name = "clkinv_8 drawn 9"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.071765
load_pf = 0.004264
side = {}
shifts_v = {X0 = 0.037, X1 = 0.149, X2 = 0.0362, X3 = 0.0403, X4 = 0.1463, X5 = 0.147, X6 = 0.1485, X7 = 0.0378, X8 = 0.1491, X9 = 0.0371, X10 = 0.1525, X11 = 0.1492, X12 = 0.0348, X13 = 0.1513, X14 = 0.1526, X15 = 0.0359, X16 = 0.1471, X17 = 0.1515, X18 = 0.1524, X19 = 0.0332}

[[point]]
name = "clkinv_8 drawn 10"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.020696
load_pf = 1.049333
side = {}
shifts_v = {X0 = 0.076, X1 = 0.032, X2 = 0.0769, X3 = 0.0772, X4 = 0.0281, X5 = 0.0297, X6 = 0.0312, X7 = 0.0771, X8 = 0.0288, X9 = 0.0749, X10 = 0.0344, X11 = 0.0298, X12 = 0.0789, X13 = 0.0305, X14 = 0.0313, X15 = 0.0784, X16 = 0.029, X17 = 0.0286, X18 = 0.0316, X19 = 0.0737}

[[point]]
name = "clkinv_8 drawn 11"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.013363
load_pf = 0.020361
side = {}
shifts_v = {X0 = 0.093, X1 = 0.124, X2 = 0.0969, X3 = 0.0968, X4 = 0.1271, X5 = 0.1246, X6 = 0.1208, X7 = 0.0963, X8 = 0.1262, X9 = 0.0934, X10 = 0.1278, X11 = 0.1272, X12 = 0.0951, X13 = 0.1202, X14 = 0.1265, X15 = 0.0895, X16 = 0.1279, X17 = 0.1253, X18 = 0.1225, X19 = 0.0925}

[[point]]
name = "clkinv_8 drawn 12"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.07488
load_pf = 0.880348
side = {}
shifts_v = {X0 = 0.074, X1 = 0.1, X2 = 0.0726, X3 = 0.0724, X4 = 0.0969, X5 = 0.104, X6 = 0.1016, X7 = 0.0722, X8 = 0.0977, X9 = 0.0758, X10 = 0.103, X11 = 0.0989, X12 = 0.0718, X13 = 0.1015, X14 = 0.0997, X15 = 0.0716, X16 = 0.0965, X17 = 0.101, X18 = 0.1011, X19 = 0.0717}

[[point]]
name = "clkinv_8 drawn 13"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 1.25447
load_pf = 0.043754
side = {}
shifts_v = {X0 = 0.062, X1 = 0.12, X2 = 0.0601, X3 = 0.0625, X4 = 0.1195, X5 = 0.1231, X6 = 0.1191, X7 = 0.0612, X8 = 0.124, X9 = 0.0621, X10 = 0.1208, X11 = 0.1209, X12 = 0.0646, X13 = 0.1236, X14 = 0.1169, X15 = 0.059, X16 = 0.1204, X17 = 0.1187, X18 = 0.1223, X19 = 0.0638}

[[point]]
name = "clkinv_8 drawn 14"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 1.15706
load_pf = 1.051705
side = {}
shifts_v = {X0 = 0.029, X1 = 0.068, X2 = 0.027, X3 = 0.0309, X4 = 0.0643, X5 = 0.0656, X6 = 0.0678, X7 = 0.0284, X8 = 0.0698, X9 = 0.0306, X10 = 0.0715, X11 = 0.0714, X12 = 0.0316, X13 = 0.069, X14 = 0.0706, X15 = 0.0315, X16 = 0.0694, X17 = 0.0647, X18 = 0.0713, X19 = 0.0259}

[[point]]
name = "clkinv_8 drawn 15"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.013441
load_pf = 0.0052
side = {}
shifts_v = {X0 = 0.061, X1 = 0.09, X2 = 0.0573, X3 = 0.059, X4 = 0.0927, X5 = 0.0929, X6 = 0.0938, X7 = 0.064, X8 = 0.091, X9 = 0.0625, X10 = 0.0897, X11 = 0.0869, X12 = 0.0646, X13 = 0.0914, X14 = 0.0934, X15 = 0.0616, X16 = 0.0906, X17 = 0.0884, X18 = 0.0912, X19 = 0.0622}

[[point]]
name = "clkinv_8 drawn 16"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.38488
load_pf = 0.005129
side = {}
shifts_v = {X0 = 0.006, X1 = 0.017, X2 = 0.0095, X3 = 0.0064, X4 = 0.0142, X5 = 0.0208, X6 = 0.0131, X7 = 0.0063, X8 = 0.013, X9 = 0.008, X10 = 0.0157, X11 = 0.0151, X12 = 0.0071, X13 = 0.0199, X14 = 0.0184, X15 = 0.0067, X16 = 0.0149, X17 = 0.015, X18 = 0.0164, X19 = 0.0057}

[[point]]
name = "clkinv_8 drawn 17"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.540752
load_pf = 0.003296
side = {}
shifts_v = {X0 = 0.148, X1 = 0.023, X2 = 0.1469, X3 = 0.1462, X4 = 0.0267, X5 = 0.0247, X6 = 0.0256, X7 = 0.1442, X8 = 0.0202, X9 = 0.1466, X10 = 0.0263, X11 = 0.0205, X12 = 0.1454, X13 = 0.0239, X14 = 0.026, X15 = 0.145, X16 = 0.0204, X17 = 0.0196, X18 = 0.0215, X19 = 0.149}

[[point]]
name = "clkinv_8 drawn 18"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.166524
load_pf = 0.908959
side = {}
shifts_v = {X0 = 0.058, X1 = 0.126, X2 = 0.0567, X3 = 0.0553, X4 = 0.1251, X5 = 0.1239, X6 = 0.1248, X7 = 0.057, X8 = 0.1292, X9 = 0.0575, X10 = 0.1296, X11 = 0.1259, X12 = 0.0581, X13 = 0.1284, X14 = 0.1268, X15 = 0.0592, X16 = 0.123, X17 = 0.13, X18 = 0.1274, X19 = 0.06}

[[point]]
name = "clkinv_8 drawn 19"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "fall"
slew_ns = 0.06538
load_pf = 0.005222
side = {}
shifts_v = {X0 = 0.017, X1 = 0.055, X2 = 0.02, X3 = 0.0174, X4 = 0.0535, X5 = 0.0543, X6 = 0.0589, X7 = 0.0172, X8 = 0.0563, X9 = 0.0136, X10 = 0.0582, X11 = 0.0574, X12 = 0.0175, X13 = 0.0588, X14 = 0.051, X15 = 0.0192, X16 = 0.0515, X17 = 0.0531, X18 = 0.0526, X19 = 0.0186}

[[point]]
name = "clkinv_8 drawn 20"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
input_edge = "rise"
slew_ns = 0.811242
load_pf = 0.020456
side = {}
shifts_v = {X0 = 0.01, X1 = 0.117, X2 = 0.0103, X3 = 0.0117, X4 = 0.1157, X5 = 0.1182, X6 = 0.1205, X7 = 0.0113, X8 = 0.1148, X9 = 0.0083, X10 = 0.116, X11 = 0.1198, X12 = 0.0136, X13 = 0.1195, X14 = 0.1185, X15 = 0.0121, X16 = 0.1165, X17 = 0.1197, X18 = 0.1139, X19 = 0.0067}

[[point]]
name = "a21oi_2 A1 rise pairs 0.03 0.13"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
case = "unequal shifts on the switching and held nFET pairs (design review, case 8)"
input_edge = "rise"
slew_ns = 1.5
load_pf = 0.012037
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.13, X1 = 0.136, X2 = 0.03, X3 = 0.13, X4 = 0.133, X5 = 0.151, X6 = 0.135, X7 = 0.029, X8 = 0.0327, X9 = 0.1538, X10 = 0.03, X11 = 0.1334}

[[point]]
name = "a21oi_2 A1 rise pairs 0.13 0.03"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
case = "unequal shifts on the switching and held nFET pairs (design review, case 8)"
input_edge = "rise"
slew_ns = 1.5
load_pf = 0.012037
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.03, X1 = 0.091, X2 = 0.13, X3 = 0.03, X4 = 0.021, X5 = 0.013, X6 = 0.0223, X7 = 0.034, X8 = 0.0369, X9 = 0.009, X10 = 0.13, X11 = 0.092}

[[point]]
name = "xnor2_1 B rise A=0 kit nFETs"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
case = "B-gated nFETs of the output and first stage carry different shifts (design review, case 17)"
input_edge = "rise"
slew_ns = 1.5
load_pf = 0.0028
side = {A = 0}
shifts_v = {X0 = 0.145, X1 = 0.035, X2 = 0.03, X3 = 0.13, X4 = 0.09, X5 = 0.06, X6 = 0.129, X7 = 0.124, X8 = 0.024, X9 = 0.11}

[[point]]
name = "xnor2_1 B rise A=1 kit nFETs"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
case = "B-gated nFETs of the output and first stage carry different shifts (design review, case 17)"
input_edge = "rise"
slew_ns = 1.5
load_pf = 0.0028
side = {A = 1}
shifts_v = {X0 = 0.023, X1 = 0.018, X2 = 0.03, X3 = 0.13, X4 = 0.09, X5 = 0.06, X6 = 0.05, X7 = 0.108, X8 = 0.096, X9 = 0.11}

[[point]]
name = "xnor2_1 A rise B=0 internal gate"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
case = "pull-down through X4, gated by a_47_47# (design review, case 7)"
input_edge = "rise"
slew_ns = 0.186409
load_pf = 0.009392
side = {B = 0}
shifts_v = {X0 = 0.067, X1 = 0.048, X2 = 0.028, X3 = 0.017, X4 = 0.025, X5 = 0.031, X6 = 0.139, X7 = 0.013, X8 = 0.147, X9 = 0.053}

[[point]]
name = "xnor2_1 A rise B=1 internal gate"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "A"
case = "the arc switches a_47_47# first (design review, case 7)"
input_edge = "rise"
slew_ns = 0.038092
load_pf = 0.031702
side = {B = 1}
shifts_v = {X0 = 0.06, X1 = 0.012, X2 = 0.153, X3 = 0.063, X4 = 0.121, X5 = 0.054, X6 = 0.125, X7 = 0.066, X8 = 0.084, X9 = 0.014}

[[point]]
name = "mux2i_1 A0 rise internal gate"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
case = "A0 path enabled by the inverted select (design review, case 7)"
input_edge = "rise"
slew_ns = 0.087803
load_pf = 0.008202
side = {A1 = 1, S = 0}
shifts_v = {X0 = 0.065, X1 = 0.127, X2 = 0.074, X3 = 0.106, X4 = 0.048, X5 = 0.085, X6 = 0.029, X7 = 0.128, X8 = 0.125, X9 = 0.09}

[[point]]
name = "mux2i_1 S fall internal gate"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
case = "S arc through the inverted select node"
input_edge = "fall"
slew_ns = 0.90552
load_pf = 0.001987
side = {A0 = 1, A1 = 0}
shifts_v = {X0 = 0.023, X1 = 0.015, X2 = 0.073, X3 = 0.119, X4 = 0.016, X5 = 0.04, X6 = 0.071, X7 = 0.047, X8 = 0.136, X9 = 0.093}

[[point]]
name = "xnor2_1 B rise A=1 pFET spread"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
case = "pFET groups X1 and X7 of one arc at the two ends of the shift range (design review, case 15)"
input_edge = "rise"
slew_ns = 0.218376
load_pf = 0.00714
side = {A = 1}
shifts_v = {X0 = 0.036, X1 = 0.02, X2 = 0.129, X3 = 0.102, X4 = 0.103, X5 = 0.047, X6 = 0.009, X7 = 0.15, X8 = 0.106, X9 = 0.019}

[[point]]
name = "xnor2_1 B fall A=0 pFET spread"
cell = "sky130_fd_sc_hd__xnor2_1"
pin = "B"
case = "pFET groups X0 and X8 in series at the two ends of the shift range (design review, case 15)"
input_edge = "fall"
slew_ns = 0.218376
load_pf = 0.00714
side = {A = 0}
shifts_v = {X0 = 0.15, X1 = 0.057, X2 = 0.115, X3 = 0.094, X4 = 0.086, X5 = 0.022, X6 = 0.021, X7 = 0.096, X8 = 0.02, X9 = 0.052}

[[point]]
name = "nor2_1 B rise slowest slew lightest load"
cell = "sky130_fd_sc_hd__nor2_1"
pin = "B"
case = "fresh delay near zero (design review, case 13)"
input_edge = "rise"
slew_ns = 1.5
load_pf = 0.0005
side = {A = 0}
shifts_v = {X0 = 0.142, X1 = 0.088, X2 = 0.025, X3 = 0.106}

[[point]]
name = "a21oi_2 A1 fall switching pair alone"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
case = "switching nFET pair at 0.16 V and every other device at 0 (design review, case 22)"
input_edge = "fall"
slew_ns = 1.5
load_pf = 0.0005
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.0, X1 = 0.0, X2 = 0.16, X3 = 0.0, X4 = 0.0, X5 = 0.0, X6 = 0.0, X7 = 0.0, X8 = 0.0, X9 = 0.0, X10 = 0.16, X11 = 0.0}

[[point]]
name = "a21oi_2 A1 rise pFET pair alone"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
case = "A1 pFET pair at 0.16 V and every other device at 0 (design review, case 22)"
input_edge = "rise"
slew_ns = 1.5
load_pf = 0.0005
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.0, X1 = 0.0, X2 = 0.0, X3 = 0.0, X4 = 0.0, X5 = 0.16, X6 = 0.0, X7 = 0.0, X8 = 0.0, X9 = 0.16, X10 = 0.0, X11 = 0.0}

[[point]]
name = "mux2i_1 S fall X8 alone"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "S"
case = "one nFET at 0.16 V and every other device at 0 (design review, case 22)"
input_edge = "fall"
slew_ns = 1.5
load_pf = 0.0005
side = {A0 = 0, A1 = 1}
shifts_v = {X0 = 0.0, X1 = 0.0, X2 = 0.0, X3 = 0.0, X4 = 0.0, X5 = 0.0, X6 = 0.0, X7 = 0.0, X8 = 0.16, X9 = 0.0}

[[point]]
name = "mux2i_1 A0 rise X3 to a blocked node"
cell = "sky130_fd_sc_hd__mux2i_1"
pin = "A0"
case = "X3 joins Y to a node whose path to ground is off (design review, case 20)"
input_edge = "rise"
slew_ns = 1.2
load_pf = 0.0008
side = {A1 = 1, S = 0}
shifts_v = {X0 = 0.01, X1 = 0.01, X2 = 0.01, X3 = 0.15, X4 = 0.01, X5 = 0.01, X6 = 0.01, X7 = 0.01, X8 = 0.01, X9 = 0.01}

[[point]]
name = "a21oi_2 A1 rise held pair high with pFETs"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
case = "held nFET pair and every pFET at 0.16 V, switching pair at 0 (design review, case 23)"
input_edge = "rise"
slew_ns = 1.5
load_pf = 0.0005
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.16, X1 = 0.0, X2 = 0.0, X3 = 0.16, X4 = 0.16, X5 = 0.16, X6 = 0.16, X7 = 0.16, X8 = 0.16, X9 = 0.16, X10 = 0.0, X11 = 0.0}

[[point]]
name = "a21oi_2 B1 fall pFET split with nFETs"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
case = "X5+X9 and every nFET at 0.16 V, X4+X6 at 0 (design review, case 23)"
input_edge = "fall"
slew_ns = 1.5
load_pf = 0.0005
side = {A1 = 0, A2 = 1}
shifts_v = {X0 = 0.16, X1 = 0.16, X2 = 0.16, X3 = 0.16, X4 = 0.0, X5 = 0.16, X6 = 0.0, X7 = 0.0, X8 = 0.0, X9 = 0.16, X10 = 0.16, X11 = 0.16}

[[point]]
name = "a21oi_2 A1 rise drawn-style split"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "A1"
case = "nFET pairs at 0.153 and 0.007 V, pFETs high (design review, case 23)"
input_edge = "rise"
slew_ns = 1.372
load_pf = 0.00091
side = {A2 = 1, B1 = 0}
shifts_v = {X0 = 0.155, X1 = 0.082, X2 = 0.005, X3 = 0.151, X4 = 0.15, X5 = 0.153, X6 = 0.154, X7 = 0.146, X8 = 0.142, X9 = 0.149, X10 = 0.009, X11 = 0.077}

[[point]]
name = "a21oi_2 B1 fall drawn-style split"
cell = "sky130_fd_sc_hd__a21oi_2"
pin = "B1"
case = "pFET groups at 0.007 and 0.151 V, nFETs high (design review, case 23)"
input_edge = "fall"
slew_ns = 1.372
load_pf = 0.00091
side = {A1 = 0, A2 = 1}
shifts_v = {X0 = 0.147, X1 = 0.155, X2 = 0.139, X3 = 0.143, X4 = 0.005, X5 = 0.153, X6 = 0.009, X7 = 0.08, X8 = 0.076, X9 = 0.149, X10 = 0.135, X11 = 0.151}

[[point]]
name = "o211ai_1 B1 rise drawn-style split"
cell = "sky130_fd_sc_hd__o211ai_1"
pin = "B1"
case = "nFET stack split, pFETs high (design review, case 23)"
input_edge = "rise"
slew_ns = 1.372
load_pf = 0.00083
side = {A1 = 0, A2 = 1, C1 = 1}
shifts_v = {X0 = 0.152, X1 = 0.07, X2 = 0.148, X3 = 0.154, X4 = 0.155, X5 = 0.005, X6 = 0.145, X7 = 0.151}

[[point]]
name = "clkinv_8 A fall heavy load both types high"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
case = "slew difference between loads (design review, case 24)"
input_edge = "fall"
slew_ns = 0.59
load_pf = 0.3
side = {}
shifts_v = {X0 = 0.155, X1 = 0.147, X2 = 0.154, X3 = 0.153, X4 = 0.1462, X5 = 0.1454, X6 = 0.1446, X7 = 0.152, X8 = 0.1438, X9 = 0.151, X10 = 0.143, X11 = 0.1422, X12 = 0.15, X13 = 0.1414, X14 = 0.1406, X15 = 0.149, X16 = 0.1398, X17 = 0.139, X18 = 0.1382, X19 = 0.148}

[[point]]
name = "clkinv_8 A rise heavy load nFETs high"
cell = "sky130_fd_sc_hd__clkinv_8"
pin = "A"
case = "slew difference between loads (design review, case 24)"
input_edge = "rise"
slew_ns = 0.59
load_pf = 0.3
side = {}
shifts_v = {X0 = 0.155, X1 = 0.005, X2 = 0.154, X3 = 0.153, X4 = 0.0056, X5 = 0.0062, X6 = 0.0068, X7 = 0.152, X8 = 0.0074, X9 = 0.151, X10 = 0.008, X11 = 0.0086, X12 = 0.15, X13 = 0.0092, X14 = 0.0098, X15 = 0.149, X16 = 0.0104, X17 = 0.011, X18 = 0.0116, X19 = 0.148}

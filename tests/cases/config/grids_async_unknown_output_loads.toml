# An output_loads key, QN, that names no output of dfsbp_1 (Q and Q_N).

[ff_n40C_1v95]
clock_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5]
data_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5]
delay_slews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
delay_loads = [0.0005, 0.00168219, 0.00565954, 0.0190408, 0.0640607, 0.215525, 0.725107]

[tt_025C_1v80]
clock_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5]
data_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5]
delay_slews = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
delay_loads = [0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658]

[ss_100C_1v60]
clock_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5]
data_slews = [0.01, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5]
delay_slews = [0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5.0]
delay_loads = [0.0005, 0.00181953, 0.00662139, 0.0240957, 0.0876857, 0.319094, 1.1612]

[tt_025C_1v80.sky130_fd_sc_hd__dfsbp_1]
delay_loads = [0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636]
output_loads = { QN = [0.0005, 0.00133177, 0.00354724, 0.00944822, 0.0251658, 0.0670301, 0.178538] }

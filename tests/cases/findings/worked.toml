# Small tables whose signed errors are worked out in the test (ps and fF)

[delay]
cell = "DFFHQNx1"
arc = "CLK->QN rising_edge"
variables = ["input_net_transition", "total_output_net_capacitance"]
index_1 = [5, 10]
index_2 = [0.72, 1.44, 2.88]
cell_rise_measured = [[24, 40, 64], [32, 50, 80]]
cell_rise_shipped = [[30, 44, 72], [25.6, 60, 76]]
cell_fall_measured = [[20, 36, 60], [28, 45, 70]]
cell_fall_shipped = [[22, 45, 57], [35, 45, 84]]

[setup]
cell = "DFFHQNx1"
arc = "CLK->D setup_rising"
variables = ["constrained_pin_transition", "related_pin_transition"]
index_1 = [5, 10]
index_2 = [5, 10]
rise_constraint_measured = [[10, -4], [6, 2]]
rise_constraint_shipped = [[12.5, -3], [5, 2.25]]

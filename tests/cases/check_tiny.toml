# DFFHQNx1 CLK to QN at tt on four points of the shipped grid, for the findings command's test
name = "check_tiny"
corners = ["tt"]

[[cell]]
name = "DFFHQNx1"
arcs = ["rising_edge"]
delay_points = { index_1 = [5.0, 10.0], index_2 = [0.72, 1.44] }

# Two cells, one measured at tt only, for the test of the part library
name = "part_tiny"
corners = ["tt", "ff"]

[[cell]]
name = "DFFHQNx1"
arcs = ["rising_edge"]
delay_points = { index_1 = [5.0, 10.0], index_2 = [0.72, 1.44] }

[[cell]]
name = "DHLx2"
corners = ["tt"]
arcs = ["rising_edge"]
delay_points = { index_1 = [5.0, 10.0], index_2 = [1.44, 2.88] }

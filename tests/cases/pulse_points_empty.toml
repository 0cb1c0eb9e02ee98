name = "pulse_points_empty"
corners = ["tt"]
pulse_points = []

[[cell]]
name = "DFFHQNx1"
arcs = ["rising_edge", "min_pulse_width"]

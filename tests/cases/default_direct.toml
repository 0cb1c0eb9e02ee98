# DFFHQNx1 at tt as the default profile plans it, with the CLK to QN points that size the direct
# setup and hold searches at 160 ps of clock transition
name = "default_direct"
corners = ["tt"]
constraint_grid = "shipped"

[[cell]]
name = "DFFHQNx1"
arcs = ["rising_edge", "setup_rising", "hold_rising"]
delay_points = { index_1 = [160.0, 320.0], index_2 = [0.72] }

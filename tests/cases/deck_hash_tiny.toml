# DFFLQx4 delay, setup, hold and pulse width at tt, planned but not run, for the deck hash of the results
name = "deck_hash_tiny"
corners = ["tt"]
constraint_grid = "outer"
pulse_points = [5.0, 320.0]

[[cell]]
name = "DFFLQx4"
arcs = ["falling_edge", "setup_falling", "hold_falling", "min_pulse_width"]
delay_points = { index_1 = [5.0], index_2 = [2.88] }

name = "sample"

[scaling]
cell = "DFFHQNx1"
arc = "rising_edge"
index_1 = [5.0]
index_2 = [0.72]
extra_points = [[40.0, 5.76]]
training = [{temp = 25.0, vdd = [0.20, 0.25, 0.35, 0.40, 0.50, 0.60, 0.70, 0.80]},
            {temp = 85.0, vdd = [0.15, 0.20, 0.325, 0.40, 0.55, 0.80]},
            {temp = -40.0, vdd = [0.55]},
            {temp = 125.0, vdd = [0.55]}]
kept_out = [{temp = 25.0, vdd = [0.225, 0.475, 0.625]},
            {temp = 85.0, vdd = [0.225, 0.35, 0.45]}]
band = [{temp = 25.0, vdd = [0.30]},
        {temp = 85.0, vdd = [0.275]}]

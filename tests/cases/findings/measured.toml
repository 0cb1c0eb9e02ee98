# Measured tables of DLLx1 and DFFLQx4 from the Liberty sample of the full run at tt (ps and fF)

[delay]
cell = "DLLx1"
arc = "CLK->Q falling_edge"
variables = ["input_net_transition", "total_output_net_capacitance"]
index_1 = [5, 10, 20, 40, 80, 160, 320]
index_2 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
cell_rise = [
    [29.8843, 33.7053, 40.4058, 52.5489, 76.0345, 122.787, 216.3],
    [31.7299, 35.5507, 42.2516, 54.3953, 77.881, 124.653, 218.219],
    [35.4257, 39.246, 45.9475, 58.0943, 81.5877, 128.359, 221.858],
    [41.7606, 45.581, 52.2906, 64.4463, 87.9506, 134.724, 228.205],
    [50.8189, 54.6704, 61.4149, 73.601, 97.1204, 143.891, 237.38],
    [63.3282, 67.2293, 74.032, 86.2622, 109.801, 156.588, 250.104],
    [80.1356, 84.1285, 91.0237, 103.336, 126.913, 173.692, 267.124],
]
cell_fall = [
    [44.1092, 47.8578, 53.9978, 64.6333, 84.5788, 123.976, 202.686],
    [45.9449, 49.6847, 55.8154, 66.4478, 86.3909, 125.814, 204.635],
    [49.6488, 53.3691, 59.4828, 70.111, 90.0642, 129.506, 208.299],
    [55.8205, 59.5142, 65.6091, 76.2299, 96.1698, 135.555, 214.165],
    [64.4654, 68.1404, 74.2215, 84.841, 104.791, 144.231, 222.998],
    [76.2065, 79.881, 85.9659, 96.5893, 116.536, 155.958, 234.681],
    [91.7533, 95.4295, 101.517, 112.152, 132.1, 171.502, 250.149],
]

[setup]
cell = "DLLx1"
arc = "CLK->D setup_rising"
variables = ["constrained_pin_transition", "related_pin_transition"]
index_1 = [5, 10, 20, 40, 80, 160, 320]
index_2 = [5, 10, 20, 40, 80, 160, 320]
rise_constraint = [
    [9.9861, 8.7986, 7.88707, 7.52455, 8.15042, 11.5049, 20.7369],
    [11.2986, 10.1111, 9.12986, 8.70626, 9.19707, 12.156, 20.669],
    [13.8299, 12.5486, 11.3799, 10.6755, 10.7539, 12.8497, 19.6514],
    [18.0486, 16.6736, 15.1299, 13.8286, 13.1046, 13.8451, 17.8396],
    [24.4236, 23.0486, 21.1299, 18.8911, 16.9682, 15.9042, 16.9688],
    [33.6111, 32.0486, 29.8486, 27.1411, 23.812, 20.6294, 18.9229],
    [45.9861, 44.3299, 41.8486, 38.6723, 34.8745, 30.2857, 25.3221],
]
fall_constraint = [
    [4.854, 3.0415, -0.271, -5.8335, -13.7398, -24.0835, -36.7676],
    [6.229, 4.4165, 1.01025, -4.4585, -12.3648, -22.7085, -35.4699],
    [8.82275, 7.01025, 3.604, -1.86475, -9.771, -20.396, -33.457],
    [14.0415, 12.1352, 8.5415, 2.979, -5.021, -16.021, -30.0195],
    [22.1665, 20.2602, 16.479, 10.6352, 2.354, -9.021, -23.957],
    [33.6665, 31.7602, 27.979, 21.9477, 13.3852, 1.5415, -14.2383],
    [49.5727, 47.6665, 43.8852, 37.7602, 29.0102, 16.8852, 0.355461],
]

[pulse]
cell = "DFFLQx4"
arc = "CLK->CLK min_pulse_width when D"
variables = ["constrained_pin_transition"]
index_1 = [5, 10, 20, 40, 80, 160, 320]
rise_constraint = [20.3997, 21.6293, 25.5644, 33.6269, 45.3144, 61.1894, 82.0678]
fall_constraint = [49.1306, 49.0517, 48.981, 51.2328, 60.6969, 77.5501, 102.422]

start_hz = 1e3
stop_hz = 1e8
points_per_decade = 50
natural_hz = 2e6
tolerance_db = 0.05

# Second-order low-pass responses H = 1 / (1 + s / (q w0) + (s / w0)^2) with w0 = 2 pi natural_hz.
# Above q = 1/sqrt(2) the peak of |H| is q / sqrt(1 - 1 / (4 q^2)), and below it there is none.
[[lowpass]]
q = 0.5
peaking_db = 0.0

[[lowpass]]
q = 0.7
peaking_db = 0.0

[[lowpass]]
q = 1.0
peaking_db = 1.249

[[lowpass]]
q = 1.5
peaking_db = 4.033

[[lowpass]]
q = 3.0
peaking_db = 9.665

# Whole grids of q = 0.5 points, with the listed points (common mode, load, resistor) given a higher q.
[[grid]]
name = "worst at the first point"
raised = [{point = [0, 0, 0], q = 1.5}, {point = [2, 15, 1], q = 1.0}, {point = [1, 22, 1], q = 1.2}]
peaking_db = 4.033
worst = "0.4 V, 10 pF, capacitor alone"
peaking_1n_db = 2.412
worst_1n = "VDD/2, 1000 pF, 5 kOhm"

[[grid]]
name = "worst at the last point"
raised = [{point = [0, 0, 0], q = 1.0}, {point = [2, 15, 1], q = 1.5}, {point = [1, 16, 0], q = 2.0}]
peaking_db = 4.033
worst = "VDD-0.4 V, 150 pF, 5 kOhm"
peaking_1n_db = 6.301
worst_1n = "VDD/2, 196.7 pF, capacitor alone"

[[grid]]
name = "stretch worst on a binding point"
raised = [{point = [1, 0, 0], q = 1.5}, {point = [1, 22, 1], q = 1.0}]
peaking_db = 4.033
worst = "VDD/2, 10 pF, capacitor alone"
peaking_1n_db = 4.033
worst_1n = "VDD/2, 10 pF, capacitor alone"

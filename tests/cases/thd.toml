frequency_hz = 1e4
offset = 0.9
amplitude = 0.5
min_step = 1e-8
max_step = 5e-7

# v(pad) = offset + amplitude (sin(w t) + sum of h_n sin(n w t + phase_n)) at 10 kHz, sampled at seeded
# random steps between min_step and max_step. Harmonics are given as {order = [h_n, phase_n in degrees]}.
[[sine]]
name = "1% third harmonic"
harmonics = {3 = [0.01, 0.0]}
thd_db = -40.0
tolerance_db = 0.1

[[sine]]
name = "1% second and 1% third harmonic"
harmonics = {2 = [0.01, 30.0], 3 = [0.01, 120.0]}
thd_db = -36.99
tolerance_db = 0.1

[[sine]]
name = "1% tenth harmonic"
harmonics = {10 = [0.01, 0.0]}
thd_db = -40.0
tolerance_db = 0.1

[[sine]]
name = "eleventh harmonic left out"
harmonics = {3 = [0.01, 0.0], 11 = [0.01, 0.0]}
thd_db = -40.0
tolerance_db = 0.1

[[sine]]
name = "start-up distortion left out"
harmonics = {3 = [0.01, 0.0]}
settling = {periods = 1.5, second = 0.1}
thd_db = -40.0
tolerance_db = 0.1

[[sine]]
name = "pure sine"
harmonics = {}
below_db = -80.0

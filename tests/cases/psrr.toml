start_hz = 13.0
stop_hz = 1.3e8
points_per_decade = 10
tolerance_db = 0.01

# The signal gain is flat, and each supply gain rises 20 dB a decade from its value at 10 kHz,
# so the rejection falls 20 dB a decade. Gains are listed for load 0 (unloaded) and load 1
# (5 kOhm with 50 pF). The sweep misses both 10 kHz and 1 MHz, so the figures are interpolated.
[[case]]
name = "known ratio"
signal_gain = [0.5, 0.5]
vdd_gain = [0.005, 0.004]
vss_gain = [0.0005, 0.0004]
psrr_vdd_db = 40.0
psrr_vss_db = 60.0
psrr_vdd_1mhz_db = 0.0
psrr_vss_1mhz_db = 20.0
worst_vdd = "unloaded"
worst_vss = "unloaded"

[[case]]
name = "worse unloaded"
signal_gain = [1.0, 1.0]
vdd_gain = [0.01, 0.005]
vss_gain = [0.01, 0.005]
psrr_vdd_db = 40.0
psrr_vss_db = 40.0
psrr_vdd_1mhz_db = 0.0
psrr_vss_1mhz_db = 0.0
worst_vdd = "unloaded"
worst_vss = "unloaded"

[[case]]
name = "worse loaded"
signal_gain = [1.0, 1.0]
vdd_gain = [0.005, 0.01]
vss_gain = [0.005, 0.01]
psrr_vdd_db = 40.0
psrr_vss_db = 40.0
psrr_vdd_1mhz_db = 0.0
psrr_vss_1mhz_db = 0.0
worst_vdd = "5 kOhm with 50 pF"
worst_vss = "5 kOhm with 50 pF"

[[case]]
name = "signal gain paired with its own load"
signal_gain = [1.0, 0.5]
vdd_gain = [0.01, 0.004]
vss_gain = [0.001, 0.0004]
psrr_vdd_db = 40.0
psrr_vss_db = 60.0
psrr_vdd_1mhz_db = 0.0
psrr_vss_1mhz_db = 20.0
worst_vdd = "unloaded"
worst_vss = "unloaded"

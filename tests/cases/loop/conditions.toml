[capacitors]
cin_f = 1.3306e-12
c1f_f = 2.7418e-12

[first]
gain_table = "target_gain.csv"
parasitic_f = 0.35e-12
tau_s = 43e-9
slew_v_per_s = 10e6

[second]
gain_db = 60.0

[comparator]
offset_v = 0.01
hysteresis_v = 0.005

[noise]
temp_k = 300.0
ota_noise_v = 50e-6

[switch]
input_ohm = 1000.0

# an allocation without its s3.2 position
# capacitors in units of their integrator's unit cell; positions in cascade order

orders_tried = 384
mim_area_um2 = 162884.5
dummy_area_um2 = 10163.6
total_area_um2 = 173048.1
ota_units = 21
ota_positions = 9
ota_current_ua = 119.0

[noise_uvrms.tt]
"kT/C" = 98.35
"OTA" = 44.17
"vcm" = 30.40
"hold" = 26.37
"total" = 115.08

[noise_uvrms.fast_hot]
"kT/C" = 113.25
"OTA" = 48.29
"vcm" = 35.00
"hold" = 30.00
"total" = 131.46

# the input hold's two sampling capacitors, one MIM cell each, and their dummy strips
[hold]
sample_ff = 4487.86
side_um = 54.645
area_um2 = 6899.5
ktc_uvrms = 26.48
ota_uvrms = 14.10

[[section]]
name = "highpass"
type = "elliptic"
damping = "F"
position = 1
unit_ff = [574.993, 709.266]
A = {units = 2.1119, ff = 1497.69, cells = 1, fraction_um = [31.790, 16.455]}
B = {units = 13.5500, ff = 9609.05, cells = 12, fraction_um = [53.640, 13.595]}
C = {units = 3.2223, ff = 1852.67, cells = 2, fraction_um = [34.060, 13.680]}
D = {units = 19.3000, ff = 11096.80, cells = 18, fraction_um = [37.560, 13.195]}
F = {units = 1.0000, ff = 709.15, cells = 1, fraction_um = []}
G = {units = 1.0000, ff = 574.96, cells = 1, fraction_um = []}
K = {units = 20.3290, ff = 14416.39, cells = 19, fraction_um = [43.150, 14.490]}

[[section]]
name = "lowpass"
type = "elliptic"
damping = "F"
position = 2
unit_ff = [3988.368, 1497.063]
A = {units = 3.8509, ff = 5765.58, cells = 2, fraction_um = [97.965, 18.795]}
B = {units = 9.2463, ff = 13843.66, cells = 8, fraction_um = [56.795, 21.830]}
C = {units = 1.7211, ff = 6864.10, cells = 0, fraction_um = [146.060, 31.265]}
D = {units = 4.6798, ff = 18663.80, cells = 3, fraction_um = [141.560, 31.485]}
F = {units = 1.1488, ff = 1719.95, cells = 0, fraction_um = [49.290, 23.185]}
G = {units = 1.0000, ff = 3988.16, cells = 1, fraction_um = []}
K = {units = 1.0000, ff = 1497.20, cells = 1, fraction_um = []}

[[section]]
name = "allpass"
type = "allpass"
damping = "F"
position = 3
unit_ff = [5397.497, 2793.589]
A = {units = 5.2706, ff = 14722.41, cells = 4, fraction_um = [80.050, 29.485]}
B = {units = 6.1441, ff = 17162.32, cells = 5, fraction_um = [66.790, 31.820]}
C = {units = 1.0000, ff = 5397.90, cells = 1, fraction_um = []}
D = {units = 5.0756, ff = 27397.55, cells = 4, fraction_um = [81.540, 47.385]}
F = {units = 1.0000, ff = 2793.31, cells = 1, fraction_um = []}
G = {units = 1.0000, ff = 5397.90, cells = 1, fraction_um = []}
I = {units = 6.1441, ff = 17162.32, cells = 5, fraction_um = [66.790, 31.820]}
J = {units = 7.1441, ff = 19955.63, cells = 6, fraction_um = [66.790, 31.820]}

[[section]]
name = "bandpass"
type = "bandpass"
damping = "E"
position = 4
unit_ff = [1334.887, 1583.780]
A = {units = 1.8998, ff = 3008.78, cells = 0, fraction_um = [104.050, 19.215]}
B = {units = 7.5952, ff = 12028.60, cells = 6, fraction_um = [83.370, 20.135]}
C = {units = 1.0000, ff = 1335.04, cells = 1, fraction_um = []}
D = {units = 5.4167, ff = 7231.54, cells = 4, fraction_um = [65.065, 19.310]}
E = {units = 3.7355, ff = 4987.07, cells = 2, fraction_um = [85.320, 18.040]}
I = {units = 1.0000, ff = 1583.72, cells = 1, fraction_um = []}
L = {units = 2.8512, ff = 3806.44, cells = 1, fraction_um = [92.490, 17.750]}

[[ota]]
position = "hold"
c_leff_pf = 14.994
beta = 1.0000
c_load_pf = [14.994, 14.419]
beta_phase = [1.0000, 1.0000]
charge_pc = [3.412, 0.000]
step_v = 0.2317
units = 1
settle_units = 1
noise_units = 1
settle_us = 6.68

[[ota]]
position = "s1.1"
c_leff_pf = 3.490
beta = 0.8205
c_load_pf = [1.992, 1.498]
beta_phase = [0.8205, 1.0000]
charge_pc = [1.718, 1.427]
step_v = 0.1548
units = 1
settle_units = 1
noise_units = 1
settle_us = 1.79

[[ota]]
position = "s1.2"
c_leff_pf = 14.138
beta = 0.3663
c_load_pf = [14.138, 7.264]
beta_phase = [0.3663, 0.4000]
charge_pc = [6.652, 0.000]
step_v = 0.3495
units = 2
settle_units = 2
noise_units = 2
settle_us = 8.11

[[ota]]
position = "s2.1"
c_leff_pf = 12.628
beta = 0.6323
c_load_pf = [6.863, 5.765]
beta_phase = [0.6323, 1.0000]
charge_pc = [6.774, 5.492]
step_v = 0.3629
units = 2
settle_units = 1
noise_units = 2
settle_us = 8.88

[[ota]]
position = "s2.2"
c_leff_pf = 56.551
beta = 0.6065
c_load_pf = [36.593, 21.309]
beta_phase = [0.6065, 0.9024]
charge_pc = [30.912, 19.011]
step_v = 0.3519
units = 3
settle_units = 3
noise_units = 3
settle_us = 13.67

[[ota]]
position = "s3.1"
c_leff_pf = 22.468
beta = 0.7173
c_load_pf = [7.744, 14.724]
beta_phase = [0.7173, 1.0000]
charge_pc = [9.753, 14.026]
step_v = 0.3560
units = 3
settle_units = 2
noise_units = 3
settle_us = 7.10

[[ota]]
position = "s4.1"
c_leff_pf = 7.228
beta = 0.4166
c_load_pf = [9.219, 11.977]
beta_phase = [0.4166, 0.4513]
charge_pc = [4.184, 2.866]
step_v = 0.3421
units = 2
settle_units = 1
noise_units = 2
settle_us = 7.33

[[ota]]
position = "s4.2"
c_leff_pf = 14.645
beta = 0.7237
c_load_pf = [14.645, 9.987]
beta_phase = [0.7237, 1.0000]
charge_pc = [7.745, 0.000]
step_v = 0.3371
units = 1
settle_units = 1
noise_units = 1
settle_us = 9.10

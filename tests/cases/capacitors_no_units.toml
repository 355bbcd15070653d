# an allocation whose second section gives F in fF only
[[section]]
name = "highpass"
type = "elliptic"
damping = "F"
position = 1
unit_ff = [600.101, 740.238]
A = {units = 2.1119, ff = 1563.13, cells = 1, fraction_um = [32.445, 16.830]}
B = {units = 13.5500, ff = 10028.96, cells = 12, fraction_um = [54.800, 13.890]}
D = {units = 19.3000, ff = 11583.80, cells = 18, fraction_um = [38.385, 13.480]}

[[section]]
name = "allpass"
type = "allpass"
damping = "F"
position = 2
unit_ff = [5633.188, 2915.576]
A = {units = 5.2706, ff = 15367.41, cells = 4, fraction_um = [81.785, 30.125]}
B = {units = 6.1441, ff = 17913.70, cells = 5, fraction_um = [68.250, 32.505]}
D = {units = 5.0756, ff = 28592.61, cells = 4, fraction_um = [83.300, 48.410]}
F = {ff = 2915.67, cells = 1, fraction_um = []}

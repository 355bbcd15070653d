# an allocation whose first section gives one unit capacitor
[[section]]
name = "highpass"
type = "elliptic"
damping = "F"
position = 1
unit_ff = [600.1]
A = {units = 2.1119, ff = 1563.13, cells = 1, fraction_um = [32.445, 16.830]}
B = {units = 13.5500, ff = 10028.96, cells = 12, fraction_um = [54.800, 13.890]}
D = {units = 19.3000, ff = 11583.80, cells = 18, fraction_um = [38.385, 13.480]}

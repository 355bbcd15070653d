# an allocation whose first section has no integrating capacitor on its second virtual ground
[[section]]
name = "highpass"
type = "elliptic"
damping = "F"
position = 1
unit_ff = [600.101, 740.238]
A = {units = 2.1119, ff = 1563.13, cells = 1, fraction_um = [32.445, 16.830]}
D = {units = 19.3000, ff = 11583.80, cells = 18, fraction_um = [38.385, 13.480]}
F = {units = 1.0000, ff = 740.24, cells = 1, fraction_um = []}

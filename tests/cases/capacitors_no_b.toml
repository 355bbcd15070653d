# an allocation whose first section has no integrating capacitor on its second virtual ground
[[section]]
name = "highpass"
unit_ff = [600.101, 740.238]
A = {units = 2.1119}
D = {units = 19.3000}
F = {units = 1.0000}

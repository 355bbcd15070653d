# a capacitors file cut off inside a section
[[section]]
name = "highpass"
type = "elliptic"
damping = "F"
position = 1
unit_ff = [600.101, 740.238
A = {units = 2.1119, ff = 1563.13

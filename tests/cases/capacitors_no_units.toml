# an allocation whose second section gives F in fF only
[[section]]
name = "highpass"
unit_ff = [600.101, 740.238]
A = {units = 2.1119}
B = {units = 13.5500}
D = {units = 19.3000}

[[section]]
name = "allpass"
unit_ff = [5633.188, 2915.576]
A = {units = 5.2706}
B = {units = 6.1441}
D = {units = 5.0756}
F = {ff = 2915.67}

# corners that the bench must refuse, each with one bad field
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "bad_res"
process = "tt"
res = "nokit"
vdd = 3.3
temp = 27

[[corner]]
name = "bad_cap"
process = "tt"
cap = "nokit"
vdd = 3.3
temp = 27

[[corner]]
name = "bad_vdd"
process = "tt"
vdd = "3.3V"
temp = 27

[[corner]]
name = "bad_process"
process = "nokit"
vdd = 3.3
temp = 27

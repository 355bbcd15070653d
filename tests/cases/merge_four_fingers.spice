* four fingers of one NMOS, two of them written with drain and source swapped
.subckt four_fingers d g s b
X1 d g s b sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 s g d b sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 d g s b sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X4 s g d b sg13_hv_nmos ad=0.38p pd=2.38u
+ as=0.68p ps=4.68u w=2u l=1u pre_layout=0
Cw1 d s 1.2e-15
.ends four_fingers

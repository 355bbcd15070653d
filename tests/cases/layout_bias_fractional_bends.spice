* layout_bias_fractional_bends: the bias netlist with b=2.5 on Xr1
.subckt hoybq_bias IB0 IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IBVCM VDD VSS

* beta multiplier: core_wide (K = 8 times core_diode) over the PTAT resistor
Xn1 y y VSS VSS sg13_hv_nmos w=20u l=2u ng=4
Xn2 x y s VSS sg13_hv_nmos w=160u l=2u ng=32
Xp3 x x VDD VDD sg13_hv_pmos w=4u l=10u ng=1
Xp4 y x VDD VDD sg13_hv_pmos w=4u l=10u ng=1
Xr1 s VSS VSS rppd w=0.5u l=45.55u b=2.5

* start-up: kick conducts from x to y until sense pulls its gate up to VDD
Xkick y z x VDD sg13_hv_pmos w=0.5u l=2u ng=1
Xsense z x VDD VDD sg13_hv_pmos w=0.3u l=30u ng=1
Xload1 z z z1 VSS sg13_hv_nmos w=0.3u l=10u ng=1
Xload2 z1 z1 z2 VSS sg13_hv_nmos w=0.3u l=10u ng=1
Xload3 z2 z2 z3 VSS sg13_hv_nmos w=0.3u l=10u ng=1
Xload4 z3 z3 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1

* CTAT leg: the follower holds VGS of ctat_sense, biased by a PTAT copy, across the CTAT resistor
Xpb b x VDD VDD sg13_hv_pmos w=4u l=10u ng=1
Xn7 b a VSS VSS sg13_hv_nmos w=20u l=2u ng=4
Xn10 p b a VSS sg13_hv_nmos w=4u l=2u ng=1
Xr2 a VSS VSS rppd w=0.5u l=50.44u b=36

* PTAT share, folded down and drawn from the tree reference
Xpshare np x VDD VDD sg13_hv_pmos w=1.6u l=10u ng=1
Xnshare np np VSS VSS sg13_hv_nmos w=2u l=8u ng=1
Xnsum p np VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* tree reference: two units in parallel carry the sum, so each output is half of it
Xpref_a pr p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpref_b pr p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xprefc_a p pc pr VDD sg13_hv_pmos w=2u l=2u ng=1
Xprefc_b p pc pr VDD sg13_hv_pmos w=2u l=2u ng=1
Xppc pc pc VDD VDD sg13_hv_pmos w=0.4u l=20u ng=1
Xnpc pc np VSS VSS sg13_hv_nmos w=1u l=8u ng=1

* outputs, one unit current each
Xpout0 o0 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas0 IB0 pc o0 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpout1 o1 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas1 IB1 pc o1 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpout2 o2 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas2 IB2 pc o2 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpout3 o3 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas3 IB3 pc o3 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpout4 o4 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas4 IB4 pc o4 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpout5 o5 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas5 IB5 pc o5 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpout6 o6 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas6 IB6 pc o6 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpout7 o7 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas7 IB7 pc o7 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpout8 o8 p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcas8 IB8 pc o8 VDD sg13_hv_pmos w=2u l=2u ng=1
Xpoutvcm ovcm p VDD VDD sg13_hv_pmos w=2u l=8u ng=1
Xpcasvcm IBVCM pc ovcm VDD sg13_hv_pmos w=2u l=2u ng=1
.ends hoybq_bias

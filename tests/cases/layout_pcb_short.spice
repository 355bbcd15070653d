* layout_pcb_short: the OTA netlist with Xpcb at l=0.39u, just below the kit's pmosHV_minL of 0.40u
.subckt hoybq_ota INP INN OUT IBIAS VDD VSS

* input pair and tail
Xin_p fl INP tail VDD sg13_hv_pmos w=40u l=1u ng=8
Xin_n fr INN tail VDD sg13_hv_pmos w=40u l=1u ng=8
Xtail tail vbp VDD VDD sg13_hv_pmos w=8u l=4u ng=4

* folding branch
Xsink_l fl IBIAS VSS VSS sg13_hv_nmos w=10u l=8u ng=5
Xsink_r fr IBIAS VSS VSS sg13_hv_nmos w=10u l=8u ng=5
Xncas_l nl vcn fl VSS sg13_hv_nmos w=12u l=2u ng=6
Xncas_r OUT vcn fr VSS sg13_hv_nmos w=12u l=2u ng=6
Xpcas_l nl vcp pl VDD sg13_hv_pmos w=16u l=1u ng=8
Xpcas_r OUT vcp pr VDD sg13_hv_pmos w=16u l=1u ng=8
Xmir_l pl nl VDD VDD sg13_hv_pmos w=12u l=8u ng=6
Xmir_r pr nl VDD VDD sg13_hv_pmos w=12u l=8u ng=6

* local bias from the unit current at IBIAS
Xnref nr IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1
Xnrefc IBIAS vcn nr VSS sg13_hv_nmos w=2u l=1u ng=1
Xnleg vbp IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1
Xpdio vbp vbp VDD VDD sg13_hv_pmos w=2u l=4u ng=1
Xpleg vcn vbp VDD VDD sg13_hv_pmos w=1u l=4u ng=1
Xncb vcn vcn VSS VSS sg13_hv_nmos w=0.5u l=12u ng=1
Xnlegb vcp IBIAS VSS VSS sg13_hv_nmos w=1u l=8u ng=1
Xpcb vcp vcp VDD VDD sg13_hv_pmos w=0.5u l=0.39u ng=1
.ends hoybq_ota

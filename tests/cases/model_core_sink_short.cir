* pump_core of model_core.cir with one replica sink finger strapped to N,
* so the main sink has five fingers and the replica three.
.subckt pump_core VDD VSS PGATE VBN OUT IDLE REP SU_B SI_B SD SI
X0 VDD PGATE p VDD sg13_hv_pmos w=12u l=2.5u
X1 p PGATE VDD VDD sg13_hv_pmos w=12u l=2.5u
X2 VDD PGATE p VDD sg13_hv_pmos w=12u l=2.5u
X3 p PGATE VDD VDD sg13_hv_pmos w=12u l=2.5u
X4 pr PGATE VDD VDD sg13_hv_pmos w=12u l=2.5u
X5 VDD PGATE pr VDD sg13_hv_pmos w=12u l=2.5u
X6 pr PGATE VDD VDD sg13_hv_pmos w=12u l=2.5u
X7 VDD PGATE pr VDD sg13_hv_pmos w=12u l=2.5u
X8 VSS VBN n VSS sg13_hv_nmos w=7u l=2.5u
X9 n VBN VSS VSS sg13_hv_nmos w=7u l=2.5u
X10 n VBN VSS VSS sg13_hv_nmos w=7u l=2.5u
X11 VSS VBN n VSS sg13_hv_nmos w=7u l=2.5u
X12 nr VBN VSS VSS sg13_hv_nmos w=7u l=2.5u
X13 VSS VBN n VSS sg13_hv_nmos w=7u l=2.5u
X14 nr VBN VSS VSS sg13_hv_nmos w=7u l=2.5u
X15 VSS VBN nr VSS sg13_hv_nmos w=7u l=2.5u
X16 p SU_B OUT VDD sg13_hv_pmos w=10u l=0.45u
X17 OUT SU_B p VDD sg13_hv_pmos w=10u l=0.45u
X18 IDLE SI_B p VDD sg13_hv_pmos w=10u l=0.45u
X19 p SI_B IDLE VDD sg13_hv_pmos w=10u l=0.45u
X20 n SD OUT VSS sg13_hv_nmos w=5u l=0.45u
X21 IDLE SI n VSS sg13_hv_nmos w=5u l=0.45u
X22 REP VSS pr VDD sg13_hv_pmos w=10u l=0.45u
X23 pr VSS REP VDD sg13_hv_pmos w=10u l=0.45u
X24 nr VDD REP VSS sg13_hv_nmos w=5u l=0.45u
X25 VSS n VSS VSS sg13_hv_nmos w=2u l=6.8u
X26 VDD VDD VDD VDD sg13_hv_pmos w=12u l=2.5u
X27 VSS VSS VSS VSS sg13_hv_nmos w=7u l=2.5u
Cw0 p VDD 2.5e-14
Cw1 p OUT 3f
Cw2 n VSS 1.9e-14
.ends pump_core

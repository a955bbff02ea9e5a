* pump_core of model_core.cir with a device that has no role in the model.
.subckt pump_core VDD VSS PGATE VBN OUT IDLE REP SU_B SI_B SD SI
X0 VDD PGATE p VDD sg13_hv_pmos w=12u l=2.5u
X4 pr PGATE VDD VDD sg13_hv_pmos w=12u l=2.5u
X8 VSS VBN n VSS sg13_hv_nmos w=7u l=2.5u
X12 nr VBN VSS VSS sg13_hv_nmos w=7u l=2.5u
X16 p SU_B OUT VDD sg13_hv_pmos w=10u l=0.45u
X18 IDLE SI_B p VDD sg13_hv_pmos w=10u l=0.45u
X20 n SD OUT VSS sg13_hv_nmos w=5u l=0.45u
X21 IDLE SI n VSS sg13_hv_nmos w=5u l=0.45u
X22 REP VSS pr VDD sg13_hv_pmos w=10u l=0.45u
X24 nr VDD REP VSS sg13_hv_nmos w=5u l=0.45u
X30 p VBN OUT VSS sg13_hv_nmos w=1u l=1u
.ends pump_core

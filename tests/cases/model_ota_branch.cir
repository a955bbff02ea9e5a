* match_ota of model_ota.cir with a resistor from the sense chain's second
* node to VDD, so the chain branches.
.subckt match_ota VDD VSS INP CC OUT PGATE NBIAS PBIAS STB STB_B
XM1 A INP TN VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
XM2 C INM TN VSS sg13_hv_nmos w=20u l=1u ng=2 m=1
XM5 TN NBIAS VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 m=1
XM3 B INP TP TP sg13_hv_pmos w=40u l=1u ng=4 m=1
XM4 D INM TP TP sg13_hv_pmos w=40u l=1u ng=4 m=1
XM6 TP PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 m=1
XM7 A A VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
XM8 C C VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
XM9 B C VDD VDD sg13_hv_pmos w=20u l=2u ng=2 m=1
XM13 PGATE A VDD VDD sg13_hv_pmos w=40u l=2u ng=4 m=1
XM10 B B VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=1
XM11 D D VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=1
XM12 A D VSS VSS sg13_hv_nmos w=6u l=2u ng=1 m=1
XM14 PGATE B VSS VSS sg13_hv_nmos w=12u l=2u ng=2 m=1
XBN OUT STB INM VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XRS1 OUT S1 VSS rhigh w=0.5u l=27.5u m=1 b=0
XRS2 S1 S2 VSS rhigh w=0.5u l=27.5u m=1 b=0
XRS3 S2 INM VSS rhigh w=0.5u l=27.5u m=1 b=0
XRT S2 VDD VSS rhigh w=0.5u l=27.5u m=1 b=0
XCS1 INM VSS cap_cmim w=3e-05 l=3e-05 m=1
XRZ PGATE CX VSS rppd w=1u l=14u m=1 b=0
XCC1 CX CC cap_cmim w=3e-05 l=3e-05 m=1
XCC2 CX CC cap_cmim w=3e-05 l=3e-05 m=1
.ends

* idle_buffer in the form of its schematic, with cascoded mirrors and the class AB
* boost, whose copies of A and B must not be read as mirror inputs.
.subckt idle_buffer VDD VSS INP FB IDLE NBIAS PBIAS
XM7 A1 A VDD VDD sg13_hv_pmos w=16u l=0.5u ng=4 m=1
XMC7 A VCP A1 VDD sg13_hv_pmos w=32u l=1u ng=8 m=1
XM8 C1 C VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 m=1
XMC8 C VCP C1 VDD sg13_hv_pmos w=24u l=1u ng=4 m=1
XM9 B2 C VDD VDD sg13_hv_pmos w=12u l=0.5u ng=2 m=1
XMC9 B VCP B2 VDD sg13_hv_pmos w=24u l=1u ng=4 m=1
XM13 O1 A VDD VDD sg13_hv_pmos w=128u l=0.5u ng=32 m=1
XMC13 IDLE VCP O1 VDD sg13_hv_pmos w=256u l=1u ng=64 m=1
XMBP VCP VCP VDD VDD sg13_hv_pmos w=1u l=4u ng=1 m=1
XMNB VCP NBIAS VSS VSS sg13_hv_nmos w=2u l=2.5u ng=1 m=1
XM6 TP PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 m=1
XM4 D FB TP TP sg13_hv_pmos w=80u l=1u ng=8 m=1
XM3 B INP TP TP sg13_hv_pmos w=80u l=1u ng=8 m=1
XM5 TN NBIAS VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 m=1
XM2 C FB TN VSS sg13_hv_nmos w=40u l=1u ng=4 m=1
XM1 A INP TN VSS sg13_hv_nmos w=40u l=1u ng=4 m=1
XMC11 D VCN D1 VSS sg13_hv_nmos w=16u l=1u ng=2 m=1
XM11 D1 D VSS VSS sg13_hv_nmos w=8u l=0.5u ng=2 m=1
XMC12 A VCN A2 VSS sg13_hv_nmos w=16u l=1u ng=2 m=1
XM12 A2 D VSS VSS sg13_hv_nmos w=8u l=0.5u ng=2 m=1
XMC10 B VCN B1 VSS sg13_hv_nmos w=32u l=1u ng=16 m=1
XM10 B1 B VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4 m=1
XMC14 IDLE VCN O2 VSS sg13_hv_nmos w=256u l=1u ng=128 m=1
XM14 O2 B VSS VSS sg13_hv_nmos w=64u l=0.5u ng=32 m=1
XMPB VCN PBIAS VDD VDD sg13_hv_pmos w=8u l=2.5u ng=1 m=1
XMBN VCN VCN VSS VSS sg13_hv_nmos w=1u l=6u ng=1 m=1
XMA1 XA1 A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMCA1 X1 VCP XA1 VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
XMA2 XA2 A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMCA2 X2 VCP XA2 VDD sg13_hv_pmos w=8u l=1u ng=2 m=1
XMP2 X2 X2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2 m=1
XMX2 B X2 VDD VDD sg13_hv_pmos w=5u l=0.5u ng=5 m=1
XMX3 A X2 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2 m=1
XMDZ2 X2 PBIAS VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMCB1 X1 VCN XB1 VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
XMB1 XB1 B VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMCB2 X2 VCN XB2 VSS sg13_hv_nmos w=8u l=1u ng=4 m=1
XMB2 XB2 B VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMD1 X1 X1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2 m=1
XMX1 A X1 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=4 m=1
XMX4 B X1 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2 m=1
XMDZ1 X1 NBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
.ends

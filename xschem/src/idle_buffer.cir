.subckt idle_buffer VDD VSS INP FB IDLE NBIAS PBIAS
* NMOS INPUT PAIR
XM1 A INP TN VSS sg13_hv_nmos w=20u l=1u ng=2 ; gm/ID 18 at 6.25 uA, L=1u, tt
XM2 C FB TN VSS sg13_hv_nmos w=20u l=1u ng=2 ; same as XM1
XM5 TN NBIAS VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; one sink unit, 12.5 uA tail
* PMOS INPUT PAIR
XM3 B INP TP TP sg13_hv_pmos w=40u l=1u ng=4 ; gm/ID 15 at 6.25 uA, L=1u, tt, own well
XM4 D FB TP TP sg13_hv_pmos w=40u l=1u ng=4 ; same as XM3
XM6 TP PBIAS VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; one source unit, 12.5 uA tail
* TAIL SWITCHES
XMS1 SWN VRL TN VSS sg13_hv_nmos w=20u l=1u ng=2 ; takes the NMOS tail once OUT falls below about VDD/3
XM15 SWN SWN VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; one source unit
XM16 TP SWN VDD VDD sg13_hv_pmos w=48u l=2.5u ng=4 ; doubles the PMOS tail at the bottom of the range
XMS2 SWP VRH TP TP sg13_hv_pmos w=40u l=1u ng=4 ; takes the PMOS tail once OUT rises above about 2 VDD/3
XM17 SWP SWP VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; one sink unit
XM18 TN SWP VSS VSS sg13_hv_nmos w=14u l=2.5u ng=2 ; doubles the NMOS tail at the top of the range
XRD1 VDD VRH VSS rhigh w=0.5u l=186u b=0 ; 550 kOhm unit, a ratio of equal units tracks no resistor corner
XRD2 VRH VRL VSS rhigh w=0.5u l=186u b=0 ; unit 2 of 3
XRD3 VRL VSS VSS rhigh w=0.5u l=186u b=0 ; unit 3 of 3
* PMOS MIRRORS
XM7 A A VDD VDD sg13_hv_pmos w=16u l=1u ng=2 ; 12.5 uA, L=1u keeps the pole of A well above the crossover
XM8 C C VDD VDD sg13_hv_pmos w=12u l=1.5u ng=2 ; 6.25 uA, L=1.5u trades the offset of XM9 against the pole of C
XM9 B C VDD VDD sg13_hv_pmos w=12u l=1.5u ng=2 ; copies XM8 into B
XM13 IDLE A VDD VDD sg13_hv_pmos w=128u l=1u ng=16 ; output source, 8 times XM7, ratios of 10 and 12 left a larger charge history
* NMOS MIRRORS
XM10 B B VSS VSS sg13_hv_nmos w=8u l=1u ng=2 ; 12.5 uA, L=1u as XM7
XM11 D D VSS VSS sg13_hv_nmos w=4u l=1.5u ng=1 ; 6.25 uA, L=1.5u as XM8
XM12 A D VSS VSS sg13_hv_nmos w=4u l=1.5u ng=1 ; copies XM11 into A
XM14 IDLE B VSS VSS sg13_hv_nmos w=64u l=1u ng=16 ; output sink, 8 times XM10
* IDLE HOLD
XCI1 IDLE VSS cap_cmim w=57.7u l=57.7u ; 5 pF, four units give 20 pF
XCI2 IDLE VSS cap_cmim w=57.7u l=57.7u ; unit 2 of 4
XCI3 IDLE VSS cap_cmim w=57.7u l=57.7u ; unit 3 of 4
XCI4 IDLE VSS cap_cmim w=57.7u l=57.7u ; unit 4 of 4
.ends

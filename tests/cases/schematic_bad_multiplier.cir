.subckt schematic_bad_multiplier VDD VSS IN OUT
XMN1 OUT IN VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XMP1 OUT IN VDD VDD sg13_hv_pmos w=2u l=1u ng=1
+ m=2
.ends

.subckt schematic_bad_parameter VDD VSS IN OUT
XMN1 OUT IN VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XR1 IN OUT VSS rhigh w=1u b=0
.ends

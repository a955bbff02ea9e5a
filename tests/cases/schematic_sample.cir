.subckt schematic_sample VDD VSS IN OUT VB
* Mirror with a filtered gate, used to check drawing and netlisting.
* REFERENCE
XMN1 VB VB VSS VSS sg13_hv_nmos w=6u l=3u ng=2 ; diode, gm/ID 10 at tt
XMN2 OUT VBF VSS VSS sg13_hv_nmos w=6u l=3u ng=3 m=1 ; same unit as XMN1
XMP1 OUT IN VDD VDD sg13_hv_pmos
+ w=0.3u l=0.5u ng=4 ; narrow fingers, clamped to the kit's minimum
+ ; finger width, see the odd-ng formula for the other case
* FILTER
XR1 VB VBF VSS rhigh w=1u l=80u b=0 ; 100 kOhm class
XR2 VBF MID VSS rppd w=0.5u l=2u
+ b=1
XR3 MID VB VSS rsil w=2u l=2u b=0 m=1
XC1 VBF VSS cap_cmim w=50u l=50u ; 3.7 pF
* DUMMIES
XMD1 VDD VDD VDD VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.5p ad=0.5p ps=3u pd=3u ; explicit junctions
.ends schematic_sample

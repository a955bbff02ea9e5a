v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {match_ota} 200 -780 0 0 0.6 0.6 {}
T {OTA WITH COMPLEMENTARY INPUT PAIRS} 300 -690 0 0 0.4 0.4 {}
T {MILLER NETWORK} 1850 -690 0 0 0.4 0.4 {}
T {SENSE LOW-PASS} 200 120 0 0 0.4 0.4 {}
T {FLOOR ON THE SENSED OUT} 1240 120 0 0 0.4 0.4 {}
T {CEILING ON THE SENSED OUT} 1960 120 0 0 0.4 0.4 {}
T {6.25 uA, half of M7} 420 -585 0 0 0.2 0.2 {layer=10}
T {12.5 uA, gm/ID 8 at
L=2u, tt} 720 -585 0 0 0.2 0.2 {layer=10}
T {copies M8 into B} 970 -585 0 0 0.2 0.2 {layer=10}
T {one source unit,
12.5 uA tail} 1370 -585 0 0 0.2 0.2 {layer=10}
T {output source, 1:1
with M7} 1770 -585 0 0 0.2 0.2 {layer=10}
T {same as M1} 430 -262 0 0 0.2 0.2 {layer=10}
T {gm/ID 18 at 6.25 uA,
L=1u, tt} 730 -390 0 0 0.2 0.2 {layer=10}
T {same as M3} 1230 -262 0 0 0.2 0.2 {layer=10}
T {gm/ID 15 at 6.25 uA,
L=1u, tt, own well} 1530 -390 0 0 0.2 0.2 {layer=10}
T {one sink unit,
12.5 uA tail} 580 -60 0 0 0.2 0.2 {layer=10}
T {copies M11 into A} 980 -60 0 0 0.2 0.2 {layer=10}
T {6.25 uA, half of M10} 1230 -60 0 0 0.2 0.2 {layer=10}
T {12.5 uA, gm/ID 8.4
at L=2u, tt} 1530 -60 0 0 0.2 0.2 {layer=10}
T {output sink, 1:1
with M10} 1780 -60 0 0 0.2 0.2 {layer=10}
T {3.7 kOhm, three times 1/gm of
the replica source, rppd holds
it at 125 C} 2060 -260 0 0 0.2 0.2 {layer=10}
T {30 um unit, six give 8.1 pF,
loop GBW near 3 MHz} 2100 -160 0 0 0.2 0.2 {layer=10}
T {82 kOhm unit, eight in series give
650 kOhm, 2 us or more at bcs
and 125 C} 200 230 0 0 0.2 0.2 {layer=10}
T {BN and BP: start-up bypass of RS1 to RS8} 700 250 0 0 0.2 0.2 {layer=10}
T {30 um unit, five give 6.8 pF,
4.9 us with RS and the input
gates at tt} 860 600 0 0 0.2 0.2 {layer=10}
T {82 kOhm unit, ten in series above GL,
VL = (VDD - VGS) / 11, 0.20 to 0.27 V} 1280 215 0 0 0.2 0.2 {layer=10}
T {divider diode in weak inversion,
GL = VL + VGS} 1520 500 0 0 0.2 0.2 {layer=10}
T {unit below the diode} 1460 630 0 0 0.2 0.2 {layer=10}
T {follower, a tenth of MGL, holds
INM near VL below the range} 1680 215 0 0 0.2 0.2 {layer=10}
T {unit above the diode} 2170 240 0 0 0.2 0.2 {layer=10}
T {divider diode in its own well,
GH = VH - VSG} 2100 330 0 0 0.2 0.2 {layer=10}
T {82 kOhm unit, ten in series below GH,
VDD - VH = (VDD - VSG) / 11} 2020 610 0 0 0.2 0.2 {layer=10}
T {follower in its own well, a tenth of MGH,
holds INM near VH above the range} 2440 480 0 0 0.2 0.2 {layer=10}
N 200 -600 1750 -600 {}
N 200 0 1750 0 {}
N 400 -500 400 -600 {}
N 360 -500 340 -500 {}
N 340 -500 340 -440 {}
N 340 -440 400 -440 {}
N 400 -470 400 -330 {}
N 700 -500 700 -600 {}
N 740 -500 760 -500 {}
N 760 -500 760 -440 {}
N 760 -440 700 -440 {}
N 700 -470 700 -330 {}
N 400 -300 480 -300 {}
N 700 -300 620 -300 {}
N 740 -300 780 -300 {}
N 400 -270 400 -220 {}
N 700 -270 700 -220 {}
N 400 -220 700 -220 {}
N 550 -220 550 -130 {}
N 550 -100 550 0 {}
N 510 -100 450 -100 {}
N 950 -500 950 -600 {}
N 950 -470 950 -440 {}
N 950 -100 950 0 {}
N 950 -130 950 -160 {}
N 1350 -500 1350 -600 {}
N 1310 -500 1250 -500 {}
N 1350 -470 1350 -400 {}
N 1200 -400 1500 -400 {}
N 1200 -400 1200 -330 {}
N 1500 -400 1500 -330 {}
N 1200 -330 1200 -300 {}
N 1500 -330 1500 -300 {}
N 1200 -270 1200 -130 {}
N 1500 -270 1500 -130 {}
N 1200 -100 1200 0 {}
N 1160 -100 1140 -100 {}
N 1140 -100 1140 -180 {}
N 1140 -180 1200 -180 {}
N 1500 -100 1500 0 {}
N 1540 -100 1560 -100 {}
N 1560 -100 1560 -180 {}
N 1560 -180 1500 -180 {}
N 1750 -500 1750 -600 {}
N 1750 -100 1750 0 {}
N 1750 -470 1750 -130 {}
N 1750 -300 2050 -300 {}
N 1900 -300 1900 -280 {}
N 1900 -220 1900 -180 {}
N 1900 -120 1900 -80 {}
N 1900 -80 2050 -80 {}
N 160 200 2420 200 {}
N 160 700 2420 700 {}
N 360 370 360 350 {}
N 360 430 360 450 {}
N 660 320 760 320 {}
N 760 320 760 350 {}
N 720 380 700 380 {}
N 760 380 800 380 {}
N 760 410 760 480 {}
N 760 480 900 480 {}
N 840 480 840 510 {}
N 840 570 840 700 {}
N 1020 350 1020 330 {}
N 1020 410 1020 440 {}
N 1020 380 1080 380 {}
N 1260 270 1260 250 {}
N 1260 330 1260 350 {}
N 1400 460 1380 460 {}
N 1380 460 1380 400 {}
N 1380 400 1440 400 {}
N 1440 430 1440 380 {}
N 1440 460 1500 460 {}
N 1440 490 1440 540 {}
N 1440 600 1440 700 {}
N 1440 380 1600 380 {}
N 1600 380 1600 300 {}
N 1600 300 1620 300 {}
N 1660 270 1660 200 {}
N 1660 300 1720 300 {}
N 1660 330 1660 360 {}
N 2000 230 2000 200 {}
N 2000 290 2000 360 {}
N 1960 360 1940 360 {}
N 1940 360 1940 420 {}
N 1940 420 2000 420 {}
N 2000 390 2000 440 {}
N 2000 440 2380 440 {}
N 2000 510 2000 490 {}
N 2000 570 2000 590 {}
N 2420 410 2420 440 {}
N 2420 410 2420 380 {}
N 2420 470 2420 700 {}
C {devices/iopin.sym} 200 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 780 -300 0 1 {name=p3 lab=INP}
C {devices/iopin.sym} 2050 -80 0 0 {name=p4 lab=CC}
C {devices/ipin.sym} 660 320 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} 2050 -300 0 0 {name=p6 lab=PGATE}
C {devices/ipin.sym} 450 -100 0 0 {name=p7 lab=NBIAS}
C {devices/ipin.sym} 1250 -500 0 0 {name=p8 lab=PBIAS}
C {devices/ipin.sym} 700 380 0 0 {name=p9 lab=STB}
C {devices/ipin.sym} 980 380 0 0 {name=p10 lab=STB_B}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -500 0 0 {name=M8 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 400 -390 0 0 {name=l1 lab=C}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -500 0 1 {name=M7 w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 700 -390 0 0 {name=l2 lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -300 0 0 {name=M2 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 360 -300 0 0 {name=l3 lab=INM}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -300 0 1 {name=M1 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l5 lab=VSS}
C {devices/lab_wire.sym} 480 -220 0 0 {name=l6 lab=TN}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 -100 0 0 {name=M5 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 930 -500 0 0 {name=M9 w=20u l=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 910 -500 0 0 {name=l7 lab=C}
C {devices/lab_pin.sym} 950 -440 0 1 {name=l8 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -100 0 0 {name=M12 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 910 -100 0 0 {name=l9 lab=D}
C {devices/lab_pin.sym} 950 -160 0 1 {name=l10 lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 -500 0 0 {name=M6 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1280 -400 0 0 {name=l11 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -300 0 0 {name=M4 w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l12 lab=INM}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -300 0 1 {name=M3 w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -300 0 1 {name=l13 lab=INP}
C {devices/lab_wire.sym} 1200 -220 0 0 {name=l14 lab=D}
C {devices/lab_wire.sym} 1500 -220 0 0 {name=l15 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -100 0 0 {name=M11 w=6u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -100 0 1 {name=M10 w=12u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1730 -500 0 0 {name=M13a w=40u l=2u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1710 -500 0 0 {name=l16 lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 -100 0 0 {name=M14a w=12u l=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1710 -100 0 0 {name=l17 lab=B}
C {sg13g2_pr/rppd.sym} 1900 -250 0 0 {name=RZ w=1u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1 value=3.69k}
C {devices/lab_wire.sym} 1900 -195 0 0 {name=l18 lab=CX}
C {sg13g2_pr/cap_cmim.sym} 1900 -150 0 0 {name=CC1,CC2,CC3,CC4,CC5,CC6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 200 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 160 700 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/rhigh.sym} 360 400 0 0 {name=RS1,RS2,RS3,RS4,RS5,RS6,RS7,RS8 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {devices/lab_pin.sym} 360 350 0 0 {name=l21 lab=OUT,S[1..7]}
C {devices/lab_pin.sym} 360 450 0 0 {name=l22 lab=S[1..7],INM}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 380 0 0 {name=BN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 380 0 1 {name=l23 lab=VSS}
C {devices/lab_wire.sym} 880 480 0 0 {name=l24 lab=INM}
C {sg13g2_pr/cap_cmim.sym} 840 540 0 0 {name=CS1,CS2,CS3,CS4,CS5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 380 0 0 {name=BP w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l25 lab=INM}
C {devices/lab_pin.sym} 1020 440 0 1 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 1080 380 0 1 {name=l27 lab=VDD}
C {sg13g2_pr/rhigh.sym} 1260 300 0 0 {name=RL1,RL2,RL3,RL4,RL5,RL6,RL7,RL8,RL9,RL10 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l28 lab=VDD,FL[1..9]}
C {devices/lab_pin.sym} 1260 350 0 0 {name=l29 lab=FL[1..9],GL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 460 0 0 {name=MGL w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 460 0 1 {name=l30 lab=VSS}
C {devices/lab_wire.sym} 1440 520 0 0 {name=l31 lab=VL}
C {sg13g2_pr/rhigh.sym} 1440 570 0 0 {name=RL11 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {devices/lab_wire.sym} 1520 380 0 0 {name=l32 lab=GL}
C {sg13g2_pr/sg13_hv_nmos.sym} 1640 300 0 0 {name=MFL w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1660 360 0 1 {name=l34 lab=INM}
C {sg13g2_pr/rhigh.sym} 2000 260 0 0 {name=RH11 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {devices/lab_wire.sym} 2000 310 0 0 {name=l35 lab=VH}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 360 0 0 {name=MGH w=20u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 2100 440 0 0 {name=l36 lab=GH}
C {sg13g2_pr/rhigh.sym} 2000 540 0 0 {name=RH1,RH2,RH3,RH4,RH5,RH6,RH7,RH8,RH9,RH10 w=0.5u l=27.5u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=81.6k}
C {devices/lab_pin.sym} 2000 490 0 0 {name=l37 lab=GH,CH[1..9]}
C {devices/lab_pin.sym} 2000 590 0 0 {name=l38 lab=CH[1..9],VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 440 0 0 {name=MFH w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 380 0 1 {name=l39 lab=INM}

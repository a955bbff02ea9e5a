v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {idle_buffer} 200 -780 0 0 0.6 0.6 {}
T {OTA WITH COMPLEMENTARY INPUT PAIRS} 300 -690 0 0 0.4 0.4 {}
T {OUTPUT AND IDLE HOLD} 1700 -690 0 0 0.4 0.4 {}
T {DIVIDER} 200 120 0 0 0.4 0.4 {}
T {TAIL SWITCHES} 640 120 0 0 0.4 0.4 {}
T {6.25 uA, L=1.5u trades the offset
of M9 against the pole of C} 420 -585 0 0 0.2 0.2 {layer=10}
T {12.5 uA, L=1u keeps the pole
of A well above the crossover} 720 -585 0 0 0.2 0.2 {layer=10}
T {copies M8 into B} 970 -585 0 0 0.2 0.2 {layer=10}
T {one source unit,
12.5 uA tail} 1370 -585 0 0 0.2 0.2 {layer=10}
T {output source, 8 times M7, ratios
of 10 and 12 left a larger charge
history} 1770 -585 0 0 0.2 0.2 {layer=10}
T {same as M1} 430 -262 0 0 0.2 0.2 {layer=10}
T {gm/ID 18 at 6.25 uA,
L=1u, tt} 730 -390 0 0 0.2 0.2 {layer=10}
T {same as M3} 1230 -262 0 0 0.2 0.2 {layer=10}
T {gm/ID 15 at 6.25 uA,
L=1u, tt, own well} 1530 -390 0 0 0.2 0.2 {layer=10}
T {one sink unit,
12.5 uA tail} 580 -60 0 0 0.2 0.2 {layer=10}
T {copies M11 into A} 980 -60 0 0 0.2 0.2 {layer=10}
T {6.25 uA, L=1.5u as M8} 1230 -60 0 0 0.2 0.2 {layer=10}
T {12.5 uA, L=1u as M7} 1530 -60 0 0 0.2 0.2 {layer=10}
T {output sink, 8 times M10} 1780 -60 0 0 0.2 0.2 {layer=10}
T {5 pF unit, four give 20 pF} 1920 -190 0 0 0.2 0.2 {layer=10}
T {550 kOhm unit, a ratio of equal
units tracks no resistor corner} 470 250 0 0 0.2 0.2 {layer=10}
T {unit 2 of 3} 470 380 0 0 0.2 0.2 {layer=10}
T {unit 3 of 3} 470 500 0 0 0.2 0.2 {layer=10}
T {one source unit} 740 215 0 0 0.2 0.2 {layer=10}
T {doubles the PMOS tail at the
bottom of the range} 940 215 0 0 0.2 0.2 {layer=10}
T {takes the NMOS tail once OUT
falls below about VDD/3} 770 530 0 0 0.2 0.2 {layer=10}
T {takes the PMOS tail once OUT
rises above about 2 VDD/3} 1280 215 0 0 0.2 0.2 {layer=10}
T {one sink unit} 1240 500 0 0 0.2 0.2 {layer=10}
T {doubles the NMOS tail at the
top of the range} 1440 500 0 0 0.2 0.2 {layer=10}
N 200 -600 1750 -600 {}
N 200 0 1900 0 {}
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
N 360 -300 320 -300 {}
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
N 1900 -300 1900 -270 {}
N 1900 -210 1900 0 {}
N 160 200 1440 200 {}
N 160 600 1440 600 {}
N 300 260 300 200 {}
N 300 320 300 360 {}
N 300 420 300 480 {}
N 300 450 680 450 {}
N 300 540 300 600 {}
N 720 260 720 200 {}
N 720 290 720 260 {}
N 680 290 660 290 {}
N 660 290 660 360 {}
N 660 360 720 360 {}
N 720 320 720 420 {}
N 720 380 830 380 {}
N 830 380 830 290 {}
N 830 290 880 290 {}
N 720 450 780 450 {}
N 720 480 720 510 {}
N 920 290 920 200 {}
N 920 320 920 350 {}
N 1220 260 1220 290 {}
N 1220 260 1220 230 {}
N 1220 320 1220 420 {}
N 1180 450 1160 450 {}
N 1160 450 1160 380 {}
N 1160 380 1220 380 {}
N 1220 370 1330 370 {}
N 1330 370 1330 450 {}
N 1330 450 1380 450 {}
N 1220 450 1220 600 {}
N 1420 450 1420 600 {}
N 1420 420 1420 390 {}
C {devices/iopin.sym} 200 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 200 0 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 780 -300 0 1 {name=p3 lab=INP}
C {devices/ipin.sym} 320 -300 0 0 {name=p4 lab=FB}
C {devices/opin.sym} 2050 -300 0 0 {name=p5 lab=IDLE}
C {devices/ipin.sym} 450 -100 0 0 {name=p6 lab=NBIAS}
C {devices/ipin.sym} 1250 -500 0 0 {name=p7 lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -500 0 0 {name=M8 w=12u l=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 400 -390 0 0 {name=l1 lab=C}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -500 0 1 {name=M7 w=16u l=1u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 700 -390 0 0 {name=l2 lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -300 0 0 {name=M2 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l3 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -300 0 1 {name=M1 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l4 lab=VSS}
C {devices/lab_wire.sym} 480 -220 0 0 {name=l5 lab=TN}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 -100 0 0 {name=M5 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 930 -500 0 0 {name=M9 w=12u l=1.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 910 -500 0 0 {name=l6 lab=C}
C {devices/lab_pin.sym} 950 -440 0 1 {name=l7 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 930 -100 0 0 {name=M12 w=4u l=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 910 -100 0 0 {name=l8 lab=D}
C {devices/lab_pin.sym} 950 -160 0 1 {name=l9 lab=A}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 -500 0 0 {name=M6 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 1280 -400 0 0 {name=l10 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -300 0 0 {name=M4 w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -300 0 0 {name=l11 lab=FB}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -300 0 1 {name=M3 w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1540 -300 0 1 {name=l12 lab=INP}
C {devices/lab_wire.sym} 1200 -220 0 0 {name=l13 lab=D}
C {devices/lab_wire.sym} 1500 -220 0 0 {name=l14 lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -100 0 0 {name=M11 w=4u l=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -100 0 1 {name=M10 w=8u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1730 -500 0 0 {name=M13 w=128u l=1u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1710 -500 0 0 {name=l15 lab=A}
C {sg13g2_pr/sg13_hv_nmos.sym} 1730 -100 0 0 {name=M14 w=64u l=1u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1710 -100 0 0 {name=l16 lab=B}
C {sg13g2_pr/cap_cmim.sym} 1900 -240 0 0 {name=CI1,CI2,CI3,CI4 model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 200 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 160 600 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 290 0 0 {name=RD1 w=0.5u l=186u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=550k}
C {devices/lab_wire.sym} 300 340 0 0 {name=l19 lab=VRH}
C {sg13g2_pr/rhigh.sym} 300 390 0 0 {name=RD2 w=0.5u l=186u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=550k}
C {devices/lab_wire.sym} 400 450 0 0 {name=l20 lab=VRL}
C {sg13g2_pr/rhigh.sym} 300 510 0 0 {name=RD3 w=0.5u l=186u model=rhigh body=VSS spiceprefix=X b=0 m=1 value=550k}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 290 0 0 {name=M15 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 720 400 0 0 {name=l21 lab=SWN}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 450 0 0 {name=MS1 w=20u l=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 450 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 720 510 0 1 {name=l23 lab=TN}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 290 0 0 {name=M16 w=48u l=2.5u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l24 lab=TP}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 290 0 0 {name=MS2 w=40u l=1u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 290 0 0 {name=l25 lab=VRH}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l26 lab=TP}
C {devices/lab_wire.sym} 1220 400 0 0 {name=l27 lab=SWP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=M17 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 450 0 0 {name=M18 w=14u l=2.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 0 1 {name=l28 lab=TN}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
T {switch_drivers} 0 -100 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=UP dir=in}
T {UP} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=DN dir=in}
T {DN} -55 -16 0 0 0.2 0.2 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=SU_B dir=out}
T {SU_B} 55 -36 0 1 0.2 0.2 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=SI_B dir=out}
T {SI_B} 55 -16 0 1 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=SD dir=out}
T {SD} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=SI dir=out}
T {SI} 55 24 0 1 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IDLE dir=inout}
T {IDLE} -55 4 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=PBIAS dir=in}
T {PBIAS} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=IREF dir=in}
T {IREF} -55 44 0 0 0.2 0.2 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
T {VDD} 5 -65 0 0 0.2 0.2 {}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {VSS} 5 55 0 0 0.2 0.2 {}

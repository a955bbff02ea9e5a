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
T {bias_mirrors} 0 -80 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VDD dir=inout}
T {VDD} -55 -36 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VSS dir=inout}
T {VSS} -55 -16 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IREF dir=in}
T {IREF} -55 4 0 0 0.2 0.2 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=VBN dir=out}
T {VBN} 55 -36 0 1 0.2 0.2 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=PBIAS dir=out}
T {PBIAS} 55 -16 0 1 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=STB dir=out}
T {STB} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=STB_B dir=out}
T {STB_B} 55 24 0 1 0.2 0.2 {}

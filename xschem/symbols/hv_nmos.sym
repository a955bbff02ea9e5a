v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
template="name=M1
model=sg13_hv_nmos
spiceprefix=X
w=1u
l=1u
ng=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u"
}
V {}
S {}
E {}
L 4 -20 0 2.5 0 {}
L 4 2.5 -17.5 2.5 17.5 {}
L 4 5 -17.5 5 17.5 {}
L 4 10 -22.5 10 22.5 {}
L 4 10 -17.5 20 -17.5 {}
L 4 20 -30 20 -17.5 {}
L 4 10 17.5 20 17.5 {}
L 4 20 17.5 20 30 {}
L 4 10 0 20 0 {}
P 4 4 14 14.5 19 17.5 14 20.5 14 14.5 {fill=true}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} -5 -45 0 1 0.2 0.2 {}
T {w=@w l=@l} -5 -32.5 0 1 0.2 0.2 {layer=13}
T {ng=@ng} -5 7.5 0 1 0.2 0.2 {layer=13}

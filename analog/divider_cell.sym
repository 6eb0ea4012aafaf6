v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -70 40 -70 {}
L 4 40 -70 40 90 {}
L 4 40 90 -40 90 {}
L 4 -40 90 -40 -70 {}
L 4 -60 -60 -40 -60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdd dir=inout}
T {vdd} -35 -65 0 0 0.12 0.12 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vss dir=inout}
T {vss} -35 -45 0 0 0.12 0.12 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ck dir=in}
T {ck} -35 -25 0 0 0.12 0.12 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=modin dir=in}
T {modin} -35 -5 0 0 0.12 0.12 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=p dir=in}
T {p} -35 15 0 0 0.12 0.12 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=fout dir=out}
T {fout} -35 35 0 0 0.12 0.12 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=modout dir=out}
T {modout} -35 55 0 0 0.12 0.12 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=modoutb dir=out}
T {modoutb} -35 75 0 0 0.12 0.12 {}
T {@symname} -35 -90 0 0 0.15 0.15 {}
T {@name} -35 95 0 0 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname l=@l"
template="name=X1 l=1n q=10 fq=2.44e9 spiceprefix="
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
A 4 0 -15 5 270 180 {}
A 4 0 -5 5 270 180 {}
A 4 0 5 5 270 180 {}
A 4 0 15 5 270 180 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=a dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=b dir=inout}
T {@name} 10 -25 0 0 0.2 0.2 {}
T {l=@l} 10 -10 0 0 0.2 0.2 {}
T {Q=@q at @fq} 10 5 0 0 0.15 0.15 {}

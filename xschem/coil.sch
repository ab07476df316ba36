v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Series R carries the whole coil loss, so Q = 2 pi fq l / R holds at fq only} -240 -140 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -200 60 0 0 {name=p2 lab=b}
C {devices/ind.sym} 0 -30 0 0 {name=L1 value=\{l\} m=1 format="@name @pinlist @value"}
C {devices/res.sym} 0 30 0 0 {name=R1 value="\{6.283185307*fq*l/q\}" format="@name @pinlist @value"}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 0 0 0 0 {name=l2 lab=tap}
C {devices/lab_pin.sym} 0 60 0 0 {name=l3 lab=b}

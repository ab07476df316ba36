v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=X1 spiceprefix="
}
V {}
S {}
E {}
B 4 -100 -120 100 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=mid dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vb2 dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=tap dir=inout}
B 5 -2.5 -122.5 2.5 -117.5 {name=vcc dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=vcc_steer dir=inout}
B 5 42.5 -122.5 47.5 -117.5 {name=vdd_lv dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=gain_lo dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=lo dir=in}
B 5 97.5 77.5 102.5 82.5 {name=flag dir=out}
B 5 -42.5 117.5 -37.5 122.5 {name=vss_rf dir=inout}
T {mid} -95 -85 0 0 0.2 0.2 {}
T {vb2} -95 -45 0 0 0.2 0.2 {}
T {tap} -95 -5 0 0 0.2 0.2 {}
T {vcc} 5 -115 0 0 0.2 0.2 {}
T {vcc_steer} 95 -85 0 1 0.2 0.2 {}
T {vdd_lv} 50 -115 0 0 0.2 0.2 {}
T {vss} 5 100 0 0 0.2 0.2 {}
T {gain_lo} -95 35 0 0 0.2 0.2 {}
T {lo} -95 75 0 0 0.2 0.2 {}
T {flag} 95 75 0 1 0.2 0.2 {}
T {vss_rf} -35 100 0 0 0.2 0.2 {}
T {@name} -95 -140 0 0 0.25 0.25 {}
T {@symname} -95 125 0 0 0.25 0.25 {}

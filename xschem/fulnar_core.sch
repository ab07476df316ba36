v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT DEVICE Q1} -40 -120 0 0 0.4 0.4 {}
T {Twelve separate Nx=10 instances (120 stripes) at about 33 uA a stripe, the low end of the flat NFmin range. Separate instances, because each draws its own area mismatch.} -40 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=base}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=emit}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=base}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=emit}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=mid}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=base}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=emit}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=mid}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=base}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=emit}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1e model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=base}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=emit}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q1f model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=mid}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=base}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=emit}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q1g model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=mid}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=base}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=emit}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q1h model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=mid}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=base}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=emit}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q1i model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l33 lab=mid}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=base}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l35 lab=emit}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Q1j model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l37 lab=mid}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=base}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l39 lab=emit}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q1k model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l41 lab=mid}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=base}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l43 lab=emit}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l44 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=Q1l model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l45 lab=mid}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 lab=base}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l47 lab=emit}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l48 lab=vss}
T {CASCODE AND MIRROR} -40 -520 0 0 0.4 0.4 {}
T {Q2 at 400 uA a stripe, so its small area adds little capacitance at coll} -40 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 -400 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l49 lab=coll}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l50 lab=vb2}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l51 lab=mid}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l52 lab=vss}
T {Qref is three Nx=1 instances, N = 120 / 3 = 40} 560 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 -400 0 0 {name=Qref_a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l53 lab=ibias}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l54 lab=refb}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l55 lab=refe}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -400 0 0 {name=Qref_b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l57 lab=ibias}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l58 lab=refb}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l59 lab=refe}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -400 0 0 {name=Qref_c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l61 lab=ibias}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l62 lab=refb}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l63 lab=refe}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l64 lab=vss}
T {RESISTORS} -40 -920 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=Rb w=0.5e-6 l=27.0e-6 model=rppd body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l65 lab=ibias}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l66 lab=base}
T {14 k from a sweep of the blocker bench at every corner on the extracted core. It holds Q1's mean current, and with it the wanted gain, when a blocker rectifies in Q1} 20 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -800 0 0 {name=Rref w=0.5e-6 l=1182e-6 model=rppd body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 300 -830 0 0 {name=l67 lab=ibias}
C {devices/lab_pin.sym} 300 -770 0 0 {name=l68 lab=refb}
T {600 k = N Rb + (N+1) (1 + Rb / r_pi1) Vt / Iref, so Ic1 = 40 Iref at tt. The Rb / r_pi1 factor is the feedback of Rb on Q1 base current} 320 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 -800 0 0 {name=Rqe w=2e-6 l=5.2e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 600 -830 0 0 {name=l69 lab=refe}
C {devices/lab_pin.sym} 600 -770 0 0 {name=l70 lab=vss}
T {22.5 ohm, N times the Le model's series resistance} 620 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 -800 0 0 {name=Rtop w=0.5e-6 l=90e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 900 -830 0 0 {name=l71 lab=vcc}
C {devices/lab_pin.sym} 900 -770 0 0 {name=l72 lab=vb2}
T {Eight equal 1.23 k units, one over seven, put vb2 at 0.875 vcc with 0.2 mA, and tap at 0.75 vcc for the gain step's off level, about 0.25 V below vb2. Equal units keep the ratio through process and temperature} 920 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 -1000 0 0 {name=Rbot_a w=0.5e-6 l=90e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 900 -1030 0 0 {name=lb0t lab=vb2}
C {devices/lab_pin.sym} 900 -970 0 0 {name=lb0b lab=tap}
C {sg13g2_pr/rsil.sym} 1050 -1000 0 0 {name=Rbot_b w=0.5e-6 l=90e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1050 -1030 0 0 {name=lb1t lab=tap}
C {devices/lab_pin.sym} 1050 -970 0 0 {name=lb1b lab=div2}
C {sg13g2_pr/rsil.sym} 1200 -1000 0 0 {name=Rbot_c w=0.5e-6 l=90e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1200 -1030 0 0 {name=lb2t lab=div2}
C {devices/lab_pin.sym} 1200 -970 0 0 {name=lb2b lab=div3}
C {sg13g2_pr/rsil.sym} 1350 -1000 0 0 {name=Rbot_d w=0.5e-6 l=90e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1350 -1030 0 0 {name=lb3t lab=div3}
C {devices/lab_pin.sym} 1350 -970 0 0 {name=lb3b lab=div4}
C {sg13g2_pr/rsil.sym} 1500 -1000 0 0 {name=Rbot_e w=0.5e-6 l=90e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1500 -1030 0 0 {name=lb4t lab=div4}
C {devices/lab_pin.sym} 1500 -970 0 0 {name=lb4b lab=div5}
C {sg13g2_pr/rsil.sym} 1650 -1000 0 0 {name=Rbot_f w=0.5e-6 l=90e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1650 -1030 0 0 {name=lb5t lab=div5}
C {devices/lab_pin.sym} 1650 -970 0 0 {name=lb5b lab=div6}
C {sg13g2_pr/rsil.sym} 1800 -1000 0 0 {name=Rbot_g w=0.5e-6 l=90e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1800 -1030 0 0 {name=lb6t lab=div6}
C {devices/lab_pin.sym} 1800 -970 0 0 {name=lb6b lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -800 0 0 {name=Rsh w=2e-6 l=1.6e-6 model=rppd body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1500 -830 0 0 {name=l75 lab=vcc}
C {devices/lab_pin.sym} 1500 -770 0 0 {name=l76 lab=coll}
T {242 ohm with the coil loss gives about 190 ohm at coll, which the series Cout and Lc match to 50 ohm at every corner} 1520 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -800 0 0 {name=Rbl w=0.5e-6 l=194e-6 model=rppd body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 1800 -830 0 0 {name=l77 lab=mid}
C {devices/lab_pin.sym} 1800 -770 0 0 {name=l78 lab=vss}
T {100 k bleed holds Vce1 near 1.3 V while ibias is off} 1820 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 -800 0 0 {name=Rsn w=2e-6 l=13e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2100 -830 0 0 {name=l93 lab=snub}
C {devices/lab_pin.sym} 2100 -770 0 0 {name=l94 lab=vss}
T {50 ohm behind Csn damps the output above 20 GHz, where coll and rfout couple to vss and Cb2 returns through the vss_rf lead. Without it K fell to 0.27 at slow_cold with both ground leads and a 1.5 nH vcc lead} 2120 -760 0 0 0.2 0.2 {}
T {CAPACITORS} -40 -1320 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -1200 0 0 {name=Cin model=cap_cmim w=44e-6 l=44e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=l79 lab=in}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=l80 lab=base}
T {2.9 p DC block, part of the series input resonance} 20 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1200 0 0 {name=Cex model=cap_cmim w=5e-6 l=5e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 300 -1230 0 0 {name=l81 lab=base}
C {devices/lab_pin.sym} 300 -1170 0 0 {name=l82 lab=emit}
T {40 f base to emitter. With the drawn rails' 77 f between base and emit it trims the stage's Ropt from 67 to 50 ohm, the Re(Zin) that Le sets} 320 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -1200 0 0 {name=Cout model=cap_cmim w=24e-6 l=24e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 -1230 0 0 {name=l83 lab=coll}
C {devices/lab_pin.sym} 600 -1170 0 0 {name=l84 lab=rfout}
T {0.86 p in series with the 50 ohm load, the series arm of the output L match} 620 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -1200 0 0 {name=Cb2 model=cap_cmim w=80e-6 l=80e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 900 -1230 0 0 {name=l85 lab=vb2}
C {devices/lab_pin.sym} 900 -1170 0 0 {name=l86 lab=vss_rf}
T {9.6 p, 7 ohm at 2.44 GHz, on vss_rf, Le's return, so that the cascode's base and Q1's emitter share one ground and no lead sits in the common-base loop} 920 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -1200 0 0 {name=Cref model=cap_cmim w=58e-6 l=58e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1200 -1230 0 0 {name=l87 lab=ibias}
C {devices/lab_pin.sym} 1200 -1170 0 0 {name=l88 lab=vss}
T {5 p keeps mirror noise off the Rb feed} 1220 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -1200 0 0 {name=Cdec model=cap_cmim w=80e-6 l=80e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1500 -1230 0 0 {name=l89 lab=vcc}
C {devices/lab_pin.sym} 1500 -1170 0 0 {name=l90 lab=vss}
T {9.6 p supply decoupling at the Lc and Rsh return} 1520 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -1200 0 0 {name=Cc model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1800 -1230 0 0 {name=l91 lab=ibias}
C {devices/lab_pin.sym} 1800 -1170 0 0 {name=l92 lab=refb}
T {0.15 p across Rref diode-connects Qref at the mirror loop's crossing. Without it Rb at 12 k with its 516 k Rref left 47 degrees at fast_cold} 1820 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -1200 0 0 {name=Csn model=cap_cmim w=10e-6 l=10e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2100 -1230 0 0 {name=l95 lab=snub}
C {devices/lab_pin.sym} 2100 -1170 0 0 {name=l96 lab=rfout}
T {0.15 p, 440 ohm at 2.44 GHz, so the snubber costs little of S21 and S22} 2120 -1160 0 0 0.2 0.2 {}
T {PORTS} -40 -2020 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -1900 0 0 {name=p1 lab=in}
C {devices/iopin.sym} 150 -1900 0 0 {name=p2 lab=emit}
C {devices/iopin.sym} 300 -1900 0 0 {name=p3 lab=coll}
C {devices/iopin.sym} 450 -1900 0 0 {name=p4 lab=rfout}
C {devices/iopin.sym} 600 -1900 0 0 {name=p5 lab=vcc}
C {devices/ipin.sym} 750 -1900 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 900 -1900 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} 1050 -1900 0 0 {name=p8 lab=mid}
C {devices/iopin.sym} 1200 -1900 0 0 {name=p9 lab=vb2}
C {devices/iopin.sym} 1350 -1900 0 0 {name=p10 lab=tap}
C {devices/iopin.sym} 1500 -1900 0 0 {name=p11 lab=vss_rf}

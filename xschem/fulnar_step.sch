v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STEERING DEVICE Q2d} -40 -160 0 0 0.4 0.4 {}
T {Five separate Nx=10 instances, five times Q2's area, so Q2 keeps 1/6 of Ic1 in low gain and the step is 20 log 6 = 15.6 dB. Four would leave 1.3 dB of margin on the 12 dB step, six too little low-gain S21 at slow_hot.} -40 -80 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2d_a model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vcc_steer}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vb2d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2d_b model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=vcc_steer}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=vb2d}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2d_c model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vcc_steer}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=vb2d}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2d_d model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=vcc_steer}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=vb2d}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=mid}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2d_e model=npn13G2 spiceprefix=X Nx=10}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=vcc_steer}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=vb2d}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=mid}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {BASE SWITCHES} -40 -640 0 0 0.4 0.4 {}
T {S_on joins vb2d to vb2 in low gain. 320 um gives 40 ohm at slow_hot, so Q2d's base current (25 uA under a blocker) drops 1 mV and the split stays at the area ratio. Its well sits on vb2, the higher side.} -40 -560 0 0 0.25 0.25 {}
T {S_off holds vb2d at the divider's 0.75 vcc tap in high gain, about 0.25 V below vb2, so that S_on's closing shares little charge with Cb2 and pulls vb2 down little. Q2d then carries up to 30 uA (slow_hot) in high gain. It only discharges Cb2d in the mode change, so 20 um is enough.} -40 -520 0 0 0.25 0.25 {}
T {Cb2d, 5.4 pF beside Q2d's base, keeps its reactance times f / fT out of Q2d's emitter impedance. It returns to vss_rf with Cb2 and Le, so that no ground lead sits in a common-base device's base return.} -40 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=Mon l=0.45u w=320u ng=32 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l21 lab=vb2d}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l22 lab=hi_hv}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l23 lab=vb2}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l24 lab=vb2}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=Moff l=0.45u w=20u ng=2 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l25 lab=tap}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l26 lab=lo_hv}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l27 lab=vb2d}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l28 lab=vb2d}
C {sg13g2_pr/cap_cmim.sym} 400 -400 0 0 {name=Cb2d model=cap_cmim w=60e-6 l=60e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l29 lab=vb2d}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l30 lab=vss_rf}
T {SUPPLY DAMPING} -40 -1040 0 0 0.4 0.4 {}
T {A vcc lead of 0.3 to 1.5 nH resonates the core's 9.6 pF Cdec near the band. 40 pF behind 2 ohm moves the resonance below 1.3 GHz and damps it, and holds S21 within 0.34 dB of an ideal supply.} -40 -880 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 -800 0 0 {name=Rdamp w=20e-6 l=4.5e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l31 lab=vcc}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l32 lab=damp}
C {sg13g2_pr/cap_cmim.sym} 200 -800 0 0 {name=Cdamp model=cap_cmim w=163e-6 l=163e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 200 -830 0 0 {name=l33 lab=damp}
C {devices/lab_pin.sym} 200 -770 0 0 {name=l34 lab=vss}
T {Rtie and Ctie, 10 ohm behind 2 pF between the two grounds, damp their leads above 20 GHz. vcc and vss joined by Cdec and Cdamp resonate on their two leads near 27 GHz, and vss_rf on its lead with the cascode bases near 36 GHz. Ctie keeps the tie near 34 ohm at 2.44 GHz, so that the input loop keeps its own return.} -40 -960 0 0 0.25 0.25 {}
T {Rsteer_damp and Csteer_damp, 100 ohm behind 1 pF from vcc_steer to vss, damp the steering lead with Q2d's collector capacitance, a tank near 13 GHz. Undamped, it made low gain oscillate there with 0.1 nH on vss_rf, since Q2d's bases return through that lead. A resistor in the collectors instead saturated Q2d under the blocker.} -40 -920 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 400 -800 0 0 {name=Rtie w=10e-6 l=13e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 400 -830 0 0 {name=ltie_top lab=vss}
C {devices/lab_pin.sym} 400 -770 0 0 {name=ltie_bottom lab=ground_tie}
C {sg13g2_pr/cap_cmim.sym} 600 -800 0 0 {name=Ctie model=cap_cmim w=36.5e-6 l=36.5e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 600 -830 0 0 {name=lctie_top lab=ground_tie}
C {devices/lab_pin.sym} 600 -770 0 0 {name=lctie_bottom lab=vss_rf}
C {sg13g2_pr/rsil.sym} 800 -800 0 0 {name=Rsteer_damp w=2e-6 l=27.4e-6 model=rsil body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 800 -830 0 0 {name=lsteer_damp_top lab=vcc_steer}
C {devices/lab_pin.sym} 800 -770 0 0 {name=lsteer_damp_bottom lab=steer_damp}
C {sg13g2_pr/cap_cmim.sym} 1000 -800 0 0 {name=Csteer_damp model=cap_cmim w=26e-6 l=26e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1000 -830 0 0 {name=lcsteer_damp_top lab=steer_damp}
C {devices/lab_pin.sym} 1000 -770 0 0 {name=lcsteer_damp_bottom lab=vss}
T {GAIN REQUEST PULL-DOWN} -40 -1360 0 0 0.4 0.4 {}
T {220 k, so an open gain_lo reads as high gain and a driven one costs 6 uA} -40 -1280 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -1200 0 0 {name=Rpull w=0.5e-6 l=74e-6 model=rhigh body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 -1230 0 0 {name=l35 lab=gain_lo}
C {devices/lab_pin.sym} 0 -1170 0 0 {name=l36 lab=vss}
T {LEVEL SHIFTER} -40 -1880 0 0 0.4 0.4 {}
T {Input inverter on vdd_lv. An open lo is held low by its MIM while vdd_lv rises and then by the weak keeper, which the controller's 1 kohm output overrides.} -40 -1800 0 0 0.25 0.25 {}
T {Cross-coupled HV latch on vcc. Its NMOS see vcc on the drain and must overturn the PMOS with 1.08 V of gate drive at the MOS sf crossing, 2.1 V and -40 C, so the PMOS are long and narrow.} -40 -1760 0 0 0.25 0.25 {}
T {Two 37 fF MIMs skew the latch, low_gain_b to vcc and low_gain to vss, so that with vdd_lv missing the ramp of vcc brings it up in high gain.} -40 -1720 0 0 0.25 0.25 {}
T {Buffers on vcc: lo_hv drives S_off's gate (0.3 pF), hi_hv S_on's (about 1 pF), under 10 ns at slow_hot.} -40 -1680 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -1600 0 0 {name=Cinput model=cap_cmim w=4e-6 l=4e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 0 -1630 0 0 {name=l37 lab=lo}
C {devices/lab_pin.sym} 0 -1570 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1600 0 0 {name=Mkeep l=2u w=0.15u ng=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 220 -1630 0 1 {name=l39 lab=lo}
C {devices/lab_pin.sym} 180 -1600 0 0 {name=l40 lab=lo_b}
C {devices/lab_pin.sym} 220 -1570 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 220 -1600 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1600 0 0 {name=Min_p l=0.13u w=1u ng=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 -1570 0 1 {name=l43 lab=lo_b}
C {devices/lab_pin.sym} 380 -1600 0 0 {name=l44 lab=lo}
C {devices/lab_pin.sym} 420 -1630 0 1 {name=l45 lab=vdd_lv}
C {devices/lab_pin.sym} 420 -1600 0 1 {name=l46 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1600 0 0 {name=Min_n l=0.13u w=0.5u ng=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 620 -1630 0 1 {name=l47 lab=lo_b}
C {devices/lab_pin.sym} 580 -1600 0 0 {name=l48 lab=lo}
C {devices/lab_pin.sym} 620 -1570 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 620 -1600 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -1600 0 0 {name=Mset l=0.45u w=2u ng=2 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 820 -1630 0 1 {name=l51 lab=low_gain_b}
C {devices/lab_pin.sym} 780 -1600 0 0 {name=l52 lab=lo}
C {devices/lab_pin.sym} 820 -1570 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 820 -1600 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -1600 0 0 {name=Mreset l=0.45u w=2u ng=2 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1020 -1630 0 1 {name=l55 lab=low_gain}
C {devices/lab_pin.sym} 980 -1600 0 0 {name=l56 lab=lo_b}
C {devices/lab_pin.sym} 1020 -1570 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1020 -1600 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -1600 0 0 {name=Mpset l=1u w=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1220 -1570 0 1 {name=l59 lab=low_gain}
C {devices/lab_pin.sym} 1180 -1600 0 0 {name=l60 lab=low_gain_b}
C {devices/lab_pin.sym} 1220 -1630 0 1 {name=l61 lab=vcc}
C {devices/lab_pin.sym} 1220 -1600 0 1 {name=l62 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -1600 0 0 {name=Mpreset l=1u w=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1420 -1570 0 1 {name=l63 lab=low_gain_b}
C {devices/lab_pin.sym} 1380 -1600 0 0 {name=l64 lab=low_gain}
C {devices/lab_pin.sym} 1420 -1630 0 1 {name=l65 lab=vcc}
C {devices/lab_pin.sym} 1420 -1600 0 1 {name=l66 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1600 -1600 0 0 {name=Cskew_high model=cap_cmim w=5e-6 l=5e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1600 -1630 0 0 {name=l67 lab=low_gain_b}
C {devices/lab_pin.sym} 1600 -1570 0 0 {name=l68 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 1800 -1600 0 0 {name=Cskew_low model=cap_cmim w=5e-6 l=5e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1800 -1630 0 0 {name=l69 lab=low_gain}
C {devices/lab_pin.sym} 1800 -1570 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1600 0 0 {name=Mlo1_p l=0.4u w=1u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2020 -1570 0 1 {name=l71 lab=lo_hv_b}
C {devices/lab_pin.sym} 1980 -1600 0 0 {name=l72 lab=low_gain}
C {devices/lab_pin.sym} 2020 -1630 0 1 {name=l73 lab=vcc}
C {devices/lab_pin.sym} 2020 -1600 0 1 {name=l74 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -1600 0 0 {name=Mlo1_n l=0.45u w=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2220 -1630 0 1 {name=l75 lab=lo_hv_b}
C {devices/lab_pin.sym} 2180 -1600 0 0 {name=l76 lab=low_gain}
C {devices/lab_pin.sym} 2220 -1570 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2220 -1600 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1600 0 0 {name=Mlo2_p l=0.4u w=3u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2420 -1570 0 1 {name=l79 lab=lo_hv}
C {devices/lab_pin.sym} 2380 -1600 0 0 {name=l80 lab=lo_hv_b}
C {devices/lab_pin.sym} 2420 -1630 0 1 {name=l81 lab=vcc}
C {devices/lab_pin.sym} 2420 -1600 0 1 {name=l82 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -1600 0 0 {name=Mlo2_n l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2620 -1630 0 1 {name=l83 lab=lo_hv}
C {devices/lab_pin.sym} 2580 -1600 0 0 {name=l84 lab=lo_hv_b}
C {devices/lab_pin.sym} 2620 -1570 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2620 -1600 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1600 0 0 {name=Mhi1_p l=0.4u w=2u ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 2820 -1570 0 1 {name=l87 lab=hi_hv_b}
C {devices/lab_pin.sym} 2780 -1600 0 0 {name=l88 lab=low_gain_b}
C {devices/lab_pin.sym} 2820 -1630 0 1 {name=l89 lab=vcc}
C {devices/lab_pin.sym} 2820 -1600 0 1 {name=l90 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -1600 0 0 {name=Mhi1_n l=0.45u w=1u ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 3020 -1630 0 1 {name=l91 lab=hi_hv_b}
C {devices/lab_pin.sym} 2980 -1600 0 0 {name=l92 lab=low_gain_b}
C {devices/lab_pin.sym} 3020 -1570 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 3020 -1600 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -1600 0 0 {name=Mhi2_p l=0.4u w=12u ng=4 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 3220 -1570 0 1 {name=l95 lab=hi_hv}
C {devices/lab_pin.sym} 3180 -1600 0 0 {name=l96 lab=hi_hv_b}
C {devices/lab_pin.sym} 3220 -1630 0 1 {name=l97 lab=vcc}
C {devices/lab_pin.sym} 3220 -1600 0 1 {name=l98 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -1600 0 0 {name=Mhi2_n l=0.45u w=4u ng=2 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 3420 -1630 0 1 {name=l99 lab=hi_hv}
C {devices/lab_pin.sym} 3380 -1600 0 0 {name=l100 lab=hi_hv_b}
C {devices/lab_pin.sym} 3420 -1570 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 3420 -1600 0 1 {name=l102 lab=vss}
T {OVERLOAD DETECTOR} -40 -2360 0 0 0.4 0.4 {}
T {mid's swing is the same in both modes, since its impedance is 1/(gm2 + gm2d) in each. A 120 fF MIM couples it to a rectifying group whose current rises with the swing as I0(v/Vt), against an identical replica group without signal. The trip follows Vt as Q2's overload does, lowest at fast_cold.} -40 -2280 0 0 0.25 0.25 {}
T {The rectifier, the replica and the bias diodes return to vss_rf, mid's RF reference through Cb2, so that the two ground leads' voltages stay out of the detector's input. 10 uA from vcc through rhigh into eight diodes sets both groups' bases a Vbe up. Eight instances a side, since the kit draws a 10 percent area for each instance: with two a side one of twenty mismatch samples passed the set ratio with no signal and held low gain.} -40 -2240 0 0 0.25 0.25 {}
T {10 k base resistors keep the high-pass at 0.5 ns, so mid's DC recovery after a blocker cannot hold the flag.} -40 -2200 0 0 0.25 0.25 {}
T {The replica's base takes mid's slow movement through 100 k and an equal 120 fF MIM, so that mid's rise at power-up and its fall under a blocker push both sides alike and only the carrier trips the flag.} -40 -2160 0 0 0.25 0.25 {}
T {PMOS diodes hold the rectifier's Vce near 1.1 V, inside 1.6 V at 2.1 V. 96 fF on each filters the carrier.} -40 -2120 0 0 0.25 0.25 {}
T {The flag sets when the rectified current passes 15/12 of the replica's and clears below 14/12, the hysteresis leg being on only while the flag is clear.} -40 -2080 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -2000 0 0 {name=Rbias w=0.5e-6 l=42e-6 model=rhigh body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 0 -2030 0 0 {name=l103 lab=vcc}
C {devices/lab_pin.sym} 0 -1970 0 0 {name=l104 lab=bias}
C {sg13g2_pr/npn13G2.sym} 200 -2000 0 0 {name=Qd_bias_a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -2030 0 1 {name=l105 lab=bias}
C {devices/lab_pin.sym} 180 -2000 0 0 {name=l106 lab=bias}
C {devices/lab_pin.sym} 220 -1970 0 1 {name=l107 lab=vss_rf}
C {devices/lab_pin.sym} 220 -2000 0 1 {name=l108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -2000 0 0 {name=Qd_bias_b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 420 -2030 0 1 {name=l109 lab=bias}
C {devices/lab_pin.sym} 380 -2000 0 0 {name=l110 lab=bias}
C {devices/lab_pin.sym} 420 -1970 0 1 {name=l111 lab=vss_rf}
C {devices/lab_pin.sym} 420 -2000 0 1 {name=l112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -2000 0 0 {name=Qd_bias_c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 620 -2030 0 1 {name=l113 lab=bias}
C {devices/lab_pin.sym} 580 -2000 0 0 {name=l114 lab=bias}
C {devices/lab_pin.sym} 620 -1970 0 1 {name=l115 lab=vss_rf}
C {devices/lab_pin.sym} 620 -2000 0 1 {name=l116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 -2000 0 0 {name=Qd_bias_d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 820 -2030 0 1 {name=l117 lab=bias}
C {devices/lab_pin.sym} 780 -2000 0 0 {name=l118 lab=bias}
C {devices/lab_pin.sym} 820 -1970 0 1 {name=l119 lab=vss_rf}
C {devices/lab_pin.sym} 820 -2000 0 1 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 -2000 0 0 {name=Qd_bias_e model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1020 -2030 0 1 {name=l121 lab=bias}
C {devices/lab_pin.sym} 980 -2000 0 0 {name=l122 lab=bias}
C {devices/lab_pin.sym} 1020 -1970 0 1 {name=l123 lab=vss_rf}
C {devices/lab_pin.sym} 1020 -2000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 -2000 0 0 {name=Qd_bias_f model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1220 -2030 0 1 {name=l125 lab=bias}
C {devices/lab_pin.sym} 1180 -2000 0 0 {name=l126 lab=bias}
C {devices/lab_pin.sym} 1220 -1970 0 1 {name=l127 lab=vss_rf}
C {devices/lab_pin.sym} 1220 -2000 0 1 {name=l128 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 -2000 0 0 {name=Qd_bias_g model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1420 -2030 0 1 {name=l129 lab=bias}
C {devices/lab_pin.sym} 1380 -2000 0 0 {name=l130 lab=bias}
C {devices/lab_pin.sym} 1420 -1970 0 1 {name=l131 lab=vss_rf}
C {devices/lab_pin.sym} 1420 -2000 0 1 {name=l132 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -2000 0 0 {name=Qd_bias_h model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1620 -2030 0 1 {name=l133 lab=bias}
C {devices/lab_pin.sym} 1580 -2000 0 0 {name=l134 lab=bias}
C {devices/lab_pin.sym} 1620 -1970 0 1 {name=l135 lab=vss_rf}
C {devices/lab_pin.sym} 1620 -2000 0 1 {name=l136 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -2000 0 0 {name=Ccouple model=cap_cmim w=9e-6 l=9e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 1800 -2030 0 0 {name=l137 lab=mid}
C {devices/lab_pin.sym} 1800 -1970 0 0 {name=l138 lab=sense}
C {sg13g2_pr/rhigh.sym} 2000 -2000 0 0 {name=Rsense w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2000 -2030 0 0 {name=l139 lab=bias}
C {devices/lab_pin.sym} 2000 -1970 0 0 {name=l140 lab=sense}
C {sg13g2_pr/rhigh.sym} 2200 -2000 0 0 {name=Rreplica w=0.5e-6 l=3.7e-6 model=rhigh body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2200 -2030 0 0 {name=l141 lab=bias}
C {devices/lab_pin.sym} 2200 -1970 0 0 {name=l142 lab=replica_base}
C {sg13g2_pr/rhigh.sym} 2400 -2000 0 0 {name=Rslow w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 format="@spiceprefix@name @pinlist @body @model w=@w l=@l b=@b"}
C {devices/lab_pin.sym} 2400 -2030 0 0 {name=l143 lab=mid}
C {devices/lab_pin.sym} 2400 -1970 0 0 {name=l144 lab=mid_slow}
C {sg13g2_pr/cap_cmim.sym} 2600 -2000 0 0 {name=Cslow model=cap_cmim w=9e-6 l=9e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 2600 -2030 0 0 {name=l145 lab=mid_slow}
C {devices/lab_pin.sym} 2600 -1970 0 0 {name=l146 lab=replica_base}
C {sg13g2_pr/npn13G2.sym} 2800 -2000 0 0 {name=Qd_sense_a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 2820 -2030 0 1 {name=l147 lab=sense_c}
C {devices/lab_pin.sym} 2780 -2000 0 0 {name=l148 lab=sense}
C {devices/lab_pin.sym} 2820 -1970 0 1 {name=l149 lab=vss_rf}
C {devices/lab_pin.sym} 2820 -2000 0 1 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 -2000 0 0 {name=Qd_sense_b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3020 -2030 0 1 {name=l151 lab=sense_c}
C {devices/lab_pin.sym} 2980 -2000 0 0 {name=l152 lab=sense}
C {devices/lab_pin.sym} 3020 -1970 0 1 {name=l153 lab=vss_rf}
C {devices/lab_pin.sym} 3020 -2000 0 1 {name=l154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3200 -2000 0 0 {name=Qd_sense_c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3220 -2030 0 1 {name=l155 lab=sense_c}
C {devices/lab_pin.sym} 3180 -2000 0 0 {name=l156 lab=sense}
C {devices/lab_pin.sym} 3220 -1970 0 1 {name=l157 lab=vss_rf}
C {devices/lab_pin.sym} 3220 -2000 0 1 {name=l158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3400 -2000 0 0 {name=Qd_sense_d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3420 -2030 0 1 {name=l159 lab=sense_c}
C {devices/lab_pin.sym} 3380 -2000 0 0 {name=l160 lab=sense}
C {devices/lab_pin.sym} 3420 -1970 0 1 {name=l161 lab=vss_rf}
C {devices/lab_pin.sym} 3420 -2000 0 1 {name=l162 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 -2000 0 0 {name=Qd_sense_e model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3620 -2030 0 1 {name=l163 lab=sense_c}
C {devices/lab_pin.sym} 3580 -2000 0 0 {name=l164 lab=sense}
C {devices/lab_pin.sym} 3620 -1970 0 1 {name=l165 lab=vss_rf}
C {devices/lab_pin.sym} 3620 -2000 0 1 {name=l166 lab=vss}
C {sg13g2_pr/npn13G2.sym} 3800 -2000 0 0 {name=Qd_sense_f model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 3820 -2030 0 1 {name=l167 lab=sense_c}
C {devices/lab_pin.sym} 3780 -2000 0 0 {name=l168 lab=sense}
C {devices/lab_pin.sym} 3820 -1970 0 1 {name=l169 lab=vss_rf}
C {devices/lab_pin.sym} 3820 -2000 0 1 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4000 -2000 0 0 {name=Qd_sense_g model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4020 -2030 0 1 {name=l171 lab=sense_c}
C {devices/lab_pin.sym} 3980 -2000 0 0 {name=l172 lab=sense}
C {devices/lab_pin.sym} 4020 -1970 0 1 {name=l173 lab=vss_rf}
C {devices/lab_pin.sym} 4020 -2000 0 1 {name=l174 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 -2000 0 0 {name=Qd_sense_h model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4220 -2030 0 1 {name=l175 lab=sense_c}
C {devices/lab_pin.sym} 4180 -2000 0 0 {name=l176 lab=sense}
C {devices/lab_pin.sym} 4220 -1970 0 1 {name=l177 lab=vss_rf}
C {devices/lab_pin.sym} 4220 -2000 0 1 {name=l178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4400 -2000 0 0 {name=Qd_replica_a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4420 -2030 0 1 {name=l179 lab=replica_c}
C {devices/lab_pin.sym} 4380 -2000 0 0 {name=l180 lab=replica_base}
C {devices/lab_pin.sym} 4420 -1970 0 1 {name=l181 lab=vss_rf}
C {devices/lab_pin.sym} 4420 -2000 0 1 {name=l182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4600 -2000 0 0 {name=Qd_replica_b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4620 -2030 0 1 {name=l183 lab=replica_c}
C {devices/lab_pin.sym} 4580 -2000 0 0 {name=l184 lab=replica_base}
C {devices/lab_pin.sym} 4620 -1970 0 1 {name=l185 lab=vss_rf}
C {devices/lab_pin.sym} 4620 -2000 0 1 {name=l186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 4800 -2000 0 0 {name=Qd_replica_c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 4820 -2030 0 1 {name=l187 lab=replica_c}
C {devices/lab_pin.sym} 4780 -2000 0 0 {name=l188 lab=replica_base}
C {devices/lab_pin.sym} 4820 -1970 0 1 {name=l189 lab=vss_rf}
C {devices/lab_pin.sym} 4820 -2000 0 1 {name=l190 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5000 -2000 0 0 {name=Qd_replica_d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5020 -2030 0 1 {name=l191 lab=replica_c}
C {devices/lab_pin.sym} 4980 -2000 0 0 {name=l192 lab=replica_base}
C {devices/lab_pin.sym} 5020 -1970 0 1 {name=l193 lab=vss_rf}
C {devices/lab_pin.sym} 5020 -2000 0 1 {name=l194 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5200 -2000 0 0 {name=Qd_replica_e model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5220 -2030 0 1 {name=l195 lab=replica_c}
C {devices/lab_pin.sym} 5180 -2000 0 0 {name=l196 lab=replica_base}
C {devices/lab_pin.sym} 5220 -1970 0 1 {name=l197 lab=vss_rf}
C {devices/lab_pin.sym} 5220 -2000 0 1 {name=l198 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5400 -2000 0 0 {name=Qd_replica_f model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5420 -2030 0 1 {name=l199 lab=replica_c}
C {devices/lab_pin.sym} 5380 -2000 0 0 {name=l200 lab=replica_base}
C {devices/lab_pin.sym} 5420 -1970 0 1 {name=l201 lab=vss_rf}
C {devices/lab_pin.sym} 5420 -2000 0 1 {name=l202 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5600 -2000 0 0 {name=Qd_replica_g model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5620 -2030 0 1 {name=l203 lab=replica_c}
C {devices/lab_pin.sym} 5580 -2000 0 0 {name=l204 lab=replica_base}
C {devices/lab_pin.sym} 5620 -1970 0 1 {name=l205 lab=vss_rf}
C {devices/lab_pin.sym} 5620 -2000 0 1 {name=l206 lab=vss}
C {sg13g2_pr/npn13G2.sym} 5800 -2000 0 0 {name=Qd_replica_h model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 5820 -2030 0 1 {name=l207 lab=replica_c}
C {devices/lab_pin.sym} 5780 -2000 0 0 {name=l208 lab=replica_base}
C {devices/lab_pin.sym} 5820 -1970 0 1 {name=l209 lab=vss_rf}
C {devices/lab_pin.sym} 5820 -2000 0 1 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -2000 0 0 {name=Mpsense l=0.8e-6 w=4e-6 ng=2 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 6020 -1970 0 1 {name=l211 lab=sense_c}
C {devices/lab_pin.sym} 5980 -2000 0 0 {name=l212 lab=sense_c}
C {devices/lab_pin.sym} 6020 -2030 0 1 {name=l213 lab=vcc}
C {devices/lab_pin.sym} 6020 -2000 0 1 {name=l214 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 6200 -2000 0 0 {name=Mpreplica l=0.8e-6 w=4e-6 ng=2 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 6220 -1970 0 1 {name=l215 lab=replica_c}
C {devices/lab_pin.sym} 6180 -2000 0 0 {name=l216 lab=replica_c}
C {devices/lab_pin.sym} 6220 -2030 0 1 {name=l217 lab=vcc}
C {devices/lab_pin.sym} 6220 -2000 0 1 {name=l218 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 6400 -2000 0 0 {name=Csense model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 6400 -2030 0 0 {name=l219 lab=sense_c}
C {devices/lab_pin.sym} 6400 -1970 0 0 {name=l220 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 6600 -2000 0 0 {name=Creplica model=cap_cmim w=8e-6 l=8e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
C {devices/lab_pin.sym} 6600 -2030 0 0 {name=l221 lab=replica_c}
C {devices/lab_pin.sym} 6600 -1970 0 0 {name=l222 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 -2000 0 0 {name=Mpsense_copy l=0.8e-6 w=4e-6 ng=2 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 6820 -1970 0 1 {name=l223 lab=compare}
C {devices/lab_pin.sym} 6780 -2000 0 0 {name=l224 lab=sense_c}
C {devices/lab_pin.sym} 6820 -2030 0 1 {name=l225 lab=vcc}
C {devices/lab_pin.sym} 6820 -2000 0 1 {name=l226 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 7000 -2000 0 0 {name=Mpreplica_copy l=0.8e-6 w=4e-6 ng=2 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 7020 -1970 0 1 {name=l227 lab=replica_n}
C {devices/lab_pin.sym} 6980 -2000 0 0 {name=l228 lab=replica_c}
C {devices/lab_pin.sym} 7020 -2030 0 1 {name=l229 lab=vcc}
C {devices/lab_pin.sym} 7020 -2000 0 1 {name=l230 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 -2000 0 0 {name=Mnreplica l=1e-6 w=12e-6 ng=12 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 7220 -2030 0 1 {name=l231 lab=replica_n}
C {devices/lab_pin.sym} 7180 -2000 0 0 {name=l232 lab=replica_n}
C {devices/lab_pin.sym} 7220 -1970 0 1 {name=l233 lab=vss}
C {devices/lab_pin.sym} 7220 -2000 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 -2000 0 0 {name=Mnclear l=1e-6 w=14e-6 ng=14 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 7420 -2030 0 1 {name=l235 lab=compare}
C {devices/lab_pin.sym} 7380 -2000 0 0 {name=l236 lab=replica_n}
C {devices/lab_pin.sym} 7420 -1970 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 7420 -2000 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 -2000 0 0 {name=Mnset l=1e-6 w=1e-6 ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 7620 -2030 0 1 {name=l239 lab=hysteresis}
C {devices/lab_pin.sym} 7580 -2000 0 0 {name=l240 lab=replica_n}
C {devices/lab_pin.sym} 7620 -1970 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 7620 -2000 0 1 {name=l242 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7800 -2000 0 0 {name=Mnset_switch l=0.45e-6 w=1e-6 ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 7820 -2030 0 1 {name=l243 lab=compare}
C {devices/lab_pin.sym} 7780 -2000 0 0 {name=l244 lab=compare_b}
C {devices/lab_pin.sym} 7820 -1970 0 1 {name=l245 lab=hysteresis}
C {devices/lab_pin.sym} 7820 -2000 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 -2000 0 0 {name=Mpinv l=0.4e-6 w=1e-6 ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 8020 -1970 0 1 {name=l247 lab=compare_b}
C {devices/lab_pin.sym} 7980 -2000 0 0 {name=l248 lab=compare}
C {devices/lab_pin.sym} 8020 -2030 0 1 {name=l249 lab=vcc}
C {devices/lab_pin.sym} 8020 -2000 0 1 {name=l250 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 8200 -2000 0 0 {name=Mninv l=0.45e-6 w=0.5e-6 ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 8220 -2030 0 1 {name=l251 lab=compare_b}
C {devices/lab_pin.sym} 8180 -2000 0 0 {name=l252 lab=compare}
C {devices/lab_pin.sym} 8220 -1970 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 8220 -2000 0 1 {name=l254 lab=vss}
T {LEVEL DOWN} -40 -2560 0 0 0.4 0.4 {}
T {A thick-oxide inverter on vdd_lv, since its gate takes vcc, then two thin-oxide inverters drive the flag.} -40 -2480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -2400 0 0 {name=Mpdown l=0.4e-6 w=2e-6 ng=1 model=sg13_hv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 20 -2370 0 1 {name=l255 lab=overload}
C {devices/lab_pin.sym} -20 -2400 0 0 {name=l256 lab=compare_b}
C {devices/lab_pin.sym} 20 -2430 0 1 {name=l257 lab=vdd_lv}
C {devices/lab_pin.sym} 20 -2400 0 1 {name=l258 lab=vdd_lv}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -2400 0 0 {name=Mndown l=0.45e-6 w=0.5e-6 ng=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 220 -2430 0 1 {name=l259 lab=overload}
C {devices/lab_pin.sym} 180 -2400 0 0 {name=l260 lab=compare_b}
C {devices/lab_pin.sym} 220 -2370 0 1 {name=l261 lab=vss}
C {devices/lab_pin.sym} 220 -2400 0 1 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -2400 0 0 {name=Mpbuf1 l=0.13e-6 w=1e-6 ng=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 420 -2370 0 1 {name=l263 lab=overload_b}
C {devices/lab_pin.sym} 380 -2400 0 0 {name=l264 lab=overload}
C {devices/lab_pin.sym} 420 -2430 0 1 {name=l265 lab=vdd_lv}
C {devices/lab_pin.sym} 420 -2400 0 1 {name=l266 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -2400 0 0 {name=Mnbuf1 l=0.13e-6 w=0.5e-6 ng=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 620 -2430 0 1 {name=l267 lab=overload_b}
C {devices/lab_pin.sym} 580 -2400 0 0 {name=l268 lab=overload}
C {devices/lab_pin.sym} 620 -2370 0 1 {name=l269 lab=vss}
C {devices/lab_pin.sym} 620 -2400 0 1 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -2400 0 0 {name=Mpbuf2 l=0.13e-6 w=2e-6 ng=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 820 -2370 0 1 {name=l271 lab=flag}
C {devices/lab_pin.sym} 780 -2400 0 0 {name=l272 lab=overload_b}
C {devices/lab_pin.sym} 820 -2430 0 1 {name=l273 lab=vdd_lv}
C {devices/lab_pin.sym} 820 -2400 0 1 {name=l274 lab=vdd_lv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -2400 0 0 {name=Mnbuf2 l=0.13e-6 w=1e-6 ng=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng"}
C {devices/lab_pin.sym} 1020 -2430 0 1 {name=l275 lab=flag}
C {devices/lab_pin.sym} 980 -2400 0 0 {name=l276 lab=overload_b}
C {devices/lab_pin.sym} 1020 -2370 0 1 {name=l277 lab=vss}
C {devices/lab_pin.sym} 1020 -2400 0 1 {name=l278 lab=vss}
T {ESTIMATED WIRE LOADS} -40 -2960 0 0 0.4 0.4 {}
T {Until the block is drawn: the mid run from the core to the Q2d row, the vb2 run to S_on, the steering rail} -40 -2880 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 -2800 0 0 {name=Cw_mid model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 0 -2830 0 0 {name=l279 lab=mid}
C {devices/lab_pin.sym} 0 -2770 0 0 {name=l280 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -2800 0 0 {name=Cw_vb2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 -2830 0 0 {name=l281 lab=vb2}
C {devices/lab_pin.sym} 200 -2770 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 -2800 0 0 {name=Cw_steer model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 400 -2830 0 0 {name=l283 lab=vcc_steer}
C {devices/lab_pin.sym} 400 -2770 0 0 {name=l284 lab=vss}
T {PORTS} -40 -3520 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -3400 0 0 {name=p1 lab=mid}
C {devices/iopin.sym} 150 -3400 0 0 {name=p2 lab=vb2}
C {devices/iopin.sym} 300 -3400 0 0 {name=p3 lab=tap}
C {devices/iopin.sym} 450 -3400 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} 600 -3400 0 0 {name=p5 lab=vcc_steer}
C {devices/iopin.sym} 750 -3400 0 0 {name=p6 lab=vdd_lv}
C {devices/iopin.sym} 900 -3400 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} 1050 -3400 0 0 {name=p8 lab=gain_lo}
C {devices/ipin.sym} 1200 -3400 0 0 {name=p9 lab=lo}
C {devices/opin.sym} 1350 -3400 0 0 {name=p10 lab=flag}
C {devices/iopin.sym} 1500 -3400 0 0 {name=p11 lab=vss_rf}

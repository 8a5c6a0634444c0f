v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Feedback capacitor array} -200 -1300 0 0 0.6 0.6 {}
C {iopin.sym} -180 -1180 0 0 {name=p1 lab=in}
C {iopin.sym} -180 -1150 0 0 {name=p2 lab=out}
C {ipin.sym} -180 -1120 0 0 {name=p3 lab=code0}
C {ipin.sym} -180 -1090 0 0 {name=p4 lab=code1}
C {ipin.sym} -180 -1060 0 0 {name=p5 lab=code2}
C {ipin.sym} -180 -1030 0 0 {name=p6 lab=code3}
C {iopin.sym} -180 -1000 0 0 {name=p7 lab=vdd}
C {iopin.sym} -180 -970 0 0 {name=p8 lab=vss}
T {Code inverters} 100 -1200 0 0 0.3 0.3 {}
T {Minimum size, static while events are measured.
The register drives one gate per bit.} 100 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1000 0 0 {name=MPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -1030 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -1000 0 0 {name=l2 sig_type=std_logic lab=code0}
C {lab_pin.sym} 120 -970 0 1 {name=l3 sig_type=std_logic lab=off0}
C {lab_pin.sym} 120 -1000 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -900 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -930 0 1 {name=l5 sig_type=std_logic lab=off0}
C {lab_pin.sym} 80 -900 0 0 {name=l6 sig_type=std_logic lab=code0}
C {lab_pin.sym} 120 -870 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -900 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -1000 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -1000 0 0 {name=l10 sig_type=std_logic lab=off0}
C {lab_pin.sym} 320 -970 0 1 {name=l11 sig_type=std_logic lab=on0}
C {lab_pin.sym} 320 -1000 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 1 {name=l13 sig_type=std_logic lab=on0}
C {lab_pin.sym} 280 -900 0 0 {name=l14 sig_type=std_logic lab=off0}
C {lab_pin.sym} 320 -870 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -900 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -1000 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -1030 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -1000 0 0 {name=l18 sig_type=std_logic lab=code1}
C {lab_pin.sym} 540 -970 0 1 {name=l19 sig_type=std_logic lab=off1}
C {lab_pin.sym} 540 -1000 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -900 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -930 0 1 {name=l21 sig_type=std_logic lab=off1}
C {lab_pin.sym} 500 -900 0 0 {name=l22 sig_type=std_logic lab=code1}
C {lab_pin.sym} 540 -870 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -900 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -1000 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -1030 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -1000 0 0 {name=l26 sig_type=std_logic lab=off1}
C {lab_pin.sym} 740 -970 0 1 {name=l27 sig_type=std_logic lab=on1}
C {lab_pin.sym} 740 -1000 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -900 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -930 0 1 {name=l29 sig_type=std_logic lab=on1}
C {lab_pin.sym} 700 -900 0 0 {name=l30 sig_type=std_logic lab=off1}
C {lab_pin.sym} 740 -870 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -900 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -1000 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 -1030 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -1000 0 0 {name=l34 sig_type=std_logic lab=code2}
C {lab_pin.sym} 960 -970 0 1 {name=l35 sig_type=std_logic lab=off2}
C {lab_pin.sym} 960 -1000 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -900 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 -930 0 1 {name=l37 sig_type=std_logic lab=off2}
C {lab_pin.sym} 920 -900 0 0 {name=l38 sig_type=std_logic lab=code2}
C {lab_pin.sym} 960 -870 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 -900 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -1000 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -1030 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -1000 0 0 {name=l42 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 -970 0 1 {name=l43 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1160 -1000 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -900 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -930 0 1 {name=l45 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1120 -900 0 0 {name=l46 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 -870 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -900 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -1000 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -1030 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1340 -1000 0 0 {name=l50 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1380 -970 0 1 {name=l51 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1380 -1000 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -900 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -930 0 1 {name=l53 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1340 -900 0 0 {name=l54 sig_type=std_logic lab=code3}
C {lab_pin.sym} 1380 -870 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -900 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -1000 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -1030 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 -1000 0 0 {name=l58 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1580 -970 0 1 {name=l59 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1580 -1000 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -900 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -930 0 1 {name=l61 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1540 -900 0 0 {name=l62 sig_type=std_logic lab=off3}
C {lab_pin.sym} 1580 -870 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 -900 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Base feedback capacitance} 1900 -1200 0 0 0.3 0.3 {}
T {Four equal 23.7 fF capacitors, drawn two on each side of the trim
array, and one trim-sized unit (CB4) in the array slot opposite bit 0,
which completes its common-centroid pattern. 96.9 fF keeps the step from code 0 to 1 at 1.98% at slow_cold,
where the finite-gain loss is smallest, and puts 8.0 mV/fC near
code 6 at typ (a larger trim range centre gives steps of 2% or more).
Top plate (c0) on in, bottom plate (c1) on out.} 1900 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 -950 0 0 {name=CB0 model=cap_cmim w=3.92u l=3.92u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 -980 0 1 {name=l65 sig_type=std_logic lab=in}
C {lab_pin.sym} 1950 -920 0 1 {name=l66 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2100 -950 0 0 {name=CB1 model=cap_cmim w=3.92u l=3.92u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -980 0 1 {name=l67 sig_type=std_logic lab=in}
C {lab_pin.sym} 2100 -920 0 1 {name=l68 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2250 -950 0 0 {name=CB2 model=cap_cmim w=3.92u l=3.92u m=1 spiceprefix=X}
C {lab_pin.sym} 2250 -980 0 1 {name=l69 sig_type=std_logic lab=in}
C {lab_pin.sym} 2250 -920 0 1 {name=l70 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2400 -950 0 0 {name=CB3 model=cap_cmim w=3.92u l=3.92u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -980 0 1 {name=l71 sig_type=std_logic lab=in}
C {lab_pin.sym} 2400 -920 0 1 {name=l72 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 2550 -950 0 0 {name=CB4 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 2550 -980 0 1 {name=l73 sig_type=std_logic lab=in}
C {lab_pin.sym} 2550 -920 0 1 {name=l74 sig_type=std_logic lab=out}
T {Binary trim capacitors} 100 -700 0 0 0.3 0.3 {}
T {Identical 1.14 x 1.145 um units of 2.14 fF, the smallest MIM the rules
allow (1.14 um wide, 1.3 um2). Bit k has 2^k separate instances.
Top plate (c0) on in, so the in net stays on TopMetal1 above the plates.} 100 -660 0 0 0.2 0.2 {}
T {Transmission gates use L of 0.5 um, which gives the lowest Ron per gate area
at slow_cold and no dead band from 0.30 to 0.70 V. One 0.5/1.0 um finger pair
per unit capacitor keeps Ron Ctrim near 0.08 ns there. The PMOS is twice as
wide because it carries the top of the range.} 100 -590 0 0 0.2 0.2 {}
T {Clamps hold an unused plate at vss with full gate drive,
so they stay small.} 100 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -300 0 0 {name=MTN0 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 -300 0 0 {name=l76 sig_type=std_logic lab=on0}
C {lab_pin.sym} 120 -270 0 1 {name=l77 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 120 -300 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MTP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l79 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 -300 0 0 {name=l80 sig_type=std_logic lab=off0}
C {lab_pin.sym} 320 -270 0 1 {name=l81 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 320 -300 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=MC0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 1 {name=l83 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 480 -150 0 0 {name=l84 sig_type=std_logic lab=off0}
C {lab_pin.sym} 520 -120 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 -300 0 0 {name=CT0_0 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -330 0 1 {name=l87 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 -270 0 1 {name=l88 sig_type=std_logic lab=plate0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MTN1 l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 100 0 0 {name=l90 sig_type=std_logic lab=on1}
C {lab_pin.sym} 120 130 0 1 {name=l91 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 120 100 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=MTP1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 100 0 0 {name=l94 sig_type=std_logic lab=off1}
C {lab_pin.sym} 320 130 0 1 {name=l95 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 320 100 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=MC1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l97 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 480 250 0 0 {name=l98 sig_type=std_logic lab=off1}
C {lab_pin.sym} 520 280 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 250 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 100 0 0 {name=CT1_0 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 700 70 0 1 {name=l101 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 130 0 1 {name=l102 sig_type=std_logic lab=plate1}
C {sg13g2_pr/cap_cmim.sym} 830 100 0 0 {name=CT1_1 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 830 70 0 1 {name=l103 sig_type=std_logic lab=in}
C {lab_pin.sym} 830 130 0 1 {name=l104 sig_type=std_logic lab=plate1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=MTN2 l=0.5u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 470 0 1 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 500 0 0 {name=l106 sig_type=std_logic lab=on2}
C {lab_pin.sym} 120 530 0 1 {name=l107 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 120 500 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MTP2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l109 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 500 0 0 {name=l110 sig_type=std_logic lab=off2}
C {lab_pin.sym} 320 530 0 1 {name=l111 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 320 500 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 650 0 0 {name=MC2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 1 {name=l113 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 480 650 0 0 {name=l114 sig_type=std_logic lab=off2}
C {lab_pin.sym} 520 680 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 650 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=CT2_0 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 700 470 0 1 {name=l117 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 530 0 1 {name=l118 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 830 500 0 0 {name=CT2_1 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 830 470 0 1 {name=l119 sig_type=std_logic lab=in}
C {lab_pin.sym} 830 530 0 1 {name=l120 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 960 500 0 0 {name=CT2_2 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 960 470 0 1 {name=l121 sig_type=std_logic lab=in}
C {lab_pin.sym} 960 530 0 1 {name=l122 sig_type=std_logic lab=plate2}
C {sg13g2_pr/cap_cmim.sym} 1090 500 0 0 {name=CT2_3 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 1090 470 0 1 {name=l123 sig_type=std_logic lab=in}
C {lab_pin.sym} 1090 530 0 1 {name=l124 sig_type=std_logic lab=plate2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 900 0 0 {name=MTN3 l=0.5u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l125 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 900 0 0 {name=l126 sig_type=std_logic lab=on3}
C {lab_pin.sym} 120 930 0 1 {name=l127 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 120 900 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MTP3 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l129 sig_type=std_logic lab=out}
C {lab_pin.sym} 280 900 0 0 {name=l130 sig_type=std_logic lab=off3}
C {lab_pin.sym} 320 930 0 1 {name=l131 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 320 900 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=MC3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 1 {name=l133 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 480 1050 0 0 {name=l134 sig_type=std_logic lab=off3}
C {lab_pin.sym} 520 1080 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1050 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 900 0 0 {name=CT3_0 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 1 {name=l137 sig_type=std_logic lab=in}
C {lab_pin.sym} 700 930 0 1 {name=l138 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 830 900 0 0 {name=CT3_1 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 830 870 0 1 {name=l139 sig_type=std_logic lab=in}
C {lab_pin.sym} 830 930 0 1 {name=l140 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 960 900 0 0 {name=CT3_2 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 960 870 0 1 {name=l141 sig_type=std_logic lab=in}
C {lab_pin.sym} 960 930 0 1 {name=l142 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1090 900 0 0 {name=CT3_3 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 1090 870 0 1 {name=l143 sig_type=std_logic lab=in}
C {lab_pin.sym} 1090 930 0 1 {name=l144 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1220 900 0 0 {name=CT3_4 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l145 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 930 0 1 {name=l146 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1350 900 0 0 {name=CT3_5 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 870 0 1 {name=l147 sig_type=std_logic lab=in}
C {lab_pin.sym} 1350 930 0 1 {name=l148 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1480 900 0 0 {name=CT3_6 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 870 0 1 {name=l149 sig_type=std_logic lab=in}
C {lab_pin.sym} 1480 930 0 1 {name=l150 sig_type=std_logic lab=plate3}
C {sg13g2_pr/cap_cmim.sym} 1610 900 0 0 {name=CT3_7 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 1610 870 0 1 {name=l151 sig_type=std_logic lab=in}
C {lab_pin.sym} 1610 930 0 1 {name=l152 sig_type=std_logic lab=plate3}
T {Output compensation bank} 1900 -700 0 0 0.3 0.3 {}
T {10, 20, 40 and 80 fF steps with no fixed part. The loop crossover
follows beta, which rises 33% from code 0 to 15, so the bank adds about
a third of the output load at code 15 (the on switches add 56 fF more)
and keeps the crossover and the rise time near their code 0 values.
The phase margin is near 90 degrees, so no fixed part is needed.
The switches sit on the vss side with full gate drive, so a short
channel is enough. One 0.5 um finger per 10 to 13 fF keeps Ron CL
under 0.03 ns. Top plate (c0) on out, so the four tops share one
TopMetal1 strap and a single way down to the out wiring.} 1900 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2150 -400 0 0 {name=CL0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X}
C {lab_pin.sym} 2150 -430 0 1 {name=l155 sig_type=std_logic lab=out}
C {lab_pin.sym} 2150 -370 0 1 {name=l156 sig_type=std_logic lab=load0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 -250 0 0 {name=ML0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2150 -280 0 1 {name=l157 sig_type=std_logic lab=load0}
C {lab_pin.sym} 2110 -250 0 0 {name=l158 sig_type=std_logic lab=on0}
C {lab_pin.sym} 2150 -220 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2150 -250 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -400 0 0 {name=CL1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -430 0 1 {name=l161 sig_type=std_logic lab=out}
C {lab_pin.sym} 2400 -370 0 1 {name=l162 sig_type=std_logic lab=load1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -250 0 0 {name=ML1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -280 0 1 {name=l163 sig_type=std_logic lab=load1}
C {lab_pin.sym} 2360 -250 0 0 {name=l164 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2400 -220 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 -250 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2650 -400 0 0 {name=CL2 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X}
C {lab_pin.sym} 2650 -430 0 1 {name=l167 sig_type=std_logic lab=out}
C {lab_pin.sym} 2650 -370 0 1 {name=l168 sig_type=std_logic lab=load2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2630 -250 0 0 {name=ML2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2650 -280 0 1 {name=l169 sig_type=std_logic lab=load2}
C {lab_pin.sym} 2610 -250 0 0 {name=l170 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2650 -220 0 1 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2650 -250 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 -400 0 0 {name=CL3 model=cap_cmim w=7.25u l=7.25u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 -430 0 1 {name=l173 sig_type=std_logic lab=out}
C {lab_pin.sym} 2900 -370 0 1 {name=l174 sig_type=std_logic lab=load3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -250 0 0 {name=ML3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -280 0 1 {name=l175 sig_type=std_logic lab=load3}
C {lab_pin.sym} 2860 -250 0 0 {name=l176 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2900 -220 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 -250 0 1 {name=l178 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=in}
C {opin.sym} -600 -370 0 0 {name=p2 lab=out}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=vbp}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vcp}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=vcn}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=vbn}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=vbc}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=200u l=0.3u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=d1}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {input, 1.5 mA, gm 19 mS, L 0.3u against 1/f noise} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M3 w=100u l=0.15u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l104 lab=fc}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=vcn}
C {lab_pin.sym} 280 30 0 1 {name=l106 lab=d1}
C {lab_pin.sym} 280 0 0 1 {name=l107 lab=vss}
T {input cascode, holds d1 near 0.3 V, kills Miller on M1} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M4 w=700u l=0.5u ng=140 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l108 lab=fc}
C {lab_pin.sym} 500 0 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 540 -30 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 540 0 0 1 {name=l111 lab=vdd}
T {fold source 1.65 mA, wide for 0.24 V at 1.08 V supply} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M2 w=100u l=0.3u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l112 lab=out}
C {lab_pin.sym} 760 0 0 0 {name=l113 lab=vcp}
C {lab_pin.sym} 800 -30 0 1 {name=l114 lab=fc}
C {lab_pin.sym} 800 0 0 1 {name=l115 lab=vdd}
T {low-current cascode 150 uA, gm/Id 15 sets the fold pole} 810 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5C w=75u l=0.3u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l116 lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l117 lab=vbc}
C {lab_pin.sym} 1060 30 0 1 {name=l118 lab=s5}
C {lab_pin.sym} 1060 0 0 1 {name=l119 lab=vss}
T {sink cascode, out stays above 0.3 V} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M5 w=75u l=1u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l120 lab=s5}
C {lab_pin.sym} 1280 0 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 1320 30 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l123 lab=vss}
T {output sink 150 uA, 15 units of the bias mirror} 1330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=CDN model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l124 lab=vcn}
C {lab_pin.sym} 0 250 0 0 {name=l125 lab=vss}
T {2 pF, holds the cascode gate against M3 Cgs} 30 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 220 0 0 {name=CDP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 190 0 0 {name=l126 lab=vcp}
C {lab_pin.sym} 260 250 0 0 {name=l127 lab=vdd}
T {2 pF, holds the M2 gate} 290 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 220 0 0 {name=CDC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l128 lab=vbc}
C {lab_pin.sym} 520 250 0 0 {name=l129 lab=vss}
T {2 pF, holds the sink cascode gate} 550 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=CDB model=cap_cmim w=57.7u l=57.7u m=2 spiceprefix=X}
C {lab_pin.sym} 780 190 0 0 {name=l130 lab=vbp}
C {lab_pin.sym} 780 250 0 0 {name=l131 lab=vdd}
T {10 pF, with the bias pseudo-resistors it keeps reference noise out of M4; two MIMs, as one is at most 5625 um2} 810 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 220 0 0 {name=CDS model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l132 lab=vbn}
C {lab_pin.sym} 1040 250 0 0 {name=l133 lab=vss}
T {5 pF, filters reference noise before M5} 1070 260 0 0 0.15 0.15 {}

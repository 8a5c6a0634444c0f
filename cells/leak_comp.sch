v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=out}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=vref}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=in}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=ibc}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=preset_n}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibc}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPN w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=nref}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ibc}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNN w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=nref}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MI1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=preset}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=preset_n}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI2 w=0.6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=preset}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=preset_n}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {Ota} -200 170 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=ibc}
C {lab_pin.sym} 20 290 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MA1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l25 lab=adc}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=out}
C {lab_pin.sym} 320 290 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 320 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MA2 w=4.65u l=2u ng=31 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=out}
C {lab_pin.sym} 620 290 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 620 260 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=MB1 w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l33 lab=stage1}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=vref}
C {lab_pin.sym} 920 290 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 920 260 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MB2 w=4.65u l=2u ng=31 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=vref}
C {lab_pin.sym} 1220 290 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1220 260 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MNA w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l41 lab=ad}
C {lab_pin.sym} 1480 260 0 0 {name=l42 lab=ad}
C {lab_pin.sym} 1520 290 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1520 260 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MNAC w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l45 lab=adc}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=adc}
C {lab_pin.sym} 1820 290 0 1 {name=l47 lab=ad}
C {lab_pin.sym} 1820 260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNBC w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l49 lab=stage1}
C {lab_pin.sym} 2080 260 0 0 {name=l50 lab=adc}
C {lab_pin.sym} 2120 290 0 1 {name=l51 lab=nb}
C {lab_pin.sym} 2120 260 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNB w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l53 lab=nb}
C {lab_pin.sym} -20 520 0 0 {name=l54 lab=ad}
C {lab_pin.sym} 20 550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l56 lab=vss}
T {Second stage} -200 690 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M2 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=vint}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=stage1}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=m2s}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=M2S w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l61 lab=m2s}
C {lab_pin.sym} 280 780 0 0 {name=l62 lab=preset_n}
C {lab_pin.sym} 320 810 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 780 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=ML2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l65 lab=ml2}
C {lab_pin.sym} 580 780 0 0 {name=l66 lab=ibc}
C {lab_pin.sym} 620 810 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 620 780 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=ML2S w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l69 lab=vint}
C {lab_pin.sym} 880 780 0 0 {name=l70 lab=preset}
C {lab_pin.sym} 920 810 0 1 {name=l71 lab=ml2}
C {lab_pin.sym} 920 780 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CINT model=cap_cmim w=141u l=141u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l73 lab=vint}
C {lab_pin.sym} 1200 810 0 0 {name=l74 lab=stage1}
T {Output} -200 950 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1040 0 0 {name=RA w=0.5u l=96u model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 0 1070 0 0 {name=l76 lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=MOA w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l77 lab=in}
C {lab_pin.sym} 280 1040 0 0 {name=l78 lab=vint}
C {lab_pin.sym} 320 1070 0 1 {name=l79 lab=sa}
C {lab_pin.sym} 320 1040 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=RAR w=0.5u l=96u model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 600 1010 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 600 1070 0 0 {name=l82 lab=sr}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MOR w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l83 lab=nr}
C {lab_pin.sym} 880 1040 0 0 {name=l84 lab=vint}
C {lab_pin.sym} 920 1070 0 1 {name=l85 lab=sr}
C {lab_pin.sym} 920 1040 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MNR w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l87 lab=nr}
C {lab_pin.sym} 1180 1040 0 0 {name=l88 lab=nr}
C {lab_pin.sym} 1220 1070 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 1040 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MNC w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l91 lab=q}
C {lab_pin.sym} 1480 1040 0 0 {name=l92 lab=nr}
C {lab_pin.sym} 1520 1070 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1520 1040 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MTH w=0.33u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 1 {name=l95 lab=q}
C {lab_pin.sym} 1780 1040 0 0 {name=l96 lab=ibc}
C {lab_pin.sym} 1820 1070 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1820 1040 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MPD w=2u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l99 lab=q}
C {lab_pin.sym} 2080 1040 0 0 {name=l100 lab=q}
C {lab_pin.sym} 2120 1070 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2120 1040 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPB w=10u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l103 lab=in}
C {lab_pin.sym} -20 1300 0 0 {name=l104 lab=q}
C {lab_pin.sym} 20 1330 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l106 lab=vdd}
T {Upper clamp} -200 1470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MCU w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l107 lab=in}
C {lab_pin.sym} -20 1560 0 0 {name=l108 lab=cgu}
C {lab_pin.sym} 20 1590 0 1 {name=l109 lab=out}
C {lab_pin.sym} 20 1560 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1560 0 0 {name=MCR w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l111 lab=cgu}
C {lab_pin.sym} 280 1560 0 0 {name=l112 lab=cgu}
C {lab_pin.sym} 320 1590 0 1 {name=l113 lab=rs}
C {lab_pin.sym} 320 1560 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1560 0 0 {name=MCS w=0.15u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l115 lab=cgu}
C {lab_pin.sym} 580 1560 0 0 {name=l116 lab=nref}
C {lab_pin.sym} 620 1590 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 620 1560 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1560 0 0 {name=MCP w=2.1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l119 lab=rs}
C {lab_pin.sym} 880 1560 0 0 {name=l120 lab=ibc}
C {lab_pin.sym} 920 1590 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 920 1560 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 1560 0 0 {name=RU w=0.5u l=94u model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 1200 1530 0 0 {name=l123 lab=rs}
C {lab_pin.sym} 1200 1590 0 0 {name=l124 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=MCV w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l125 lab=vref}
C {lab_pin.sym} 1480 1560 0 0 {name=l126 lab=nref}
C {lab_pin.sym} 1520 1590 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 1560 0 1 {name=l128 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 1560 0 0 {name=CCU model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1530 0 0 {name=l129 lab=cgu}
C {lab_pin.sym} 1800 1590 0 0 {name=l130 lab=vdd}
T {Lower clamp} -200 1730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MCL w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l131 lab=in}
C {lab_pin.sym} -20 1820 0 0 {name=l132 lab=cgl}
C {lab_pin.sym} 20 1850 0 1 {name=l133 lab=out}
C {lab_pin.sym} 20 1820 0 1 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1820 0 0 {name=MCLR w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l135 lab=cgl}
C {lab_pin.sym} 280 1820 0 0 {name=l136 lab=cgl}
C {lab_pin.sym} 320 1850 0 1 {name=l137 lab=rl}
C {lab_pin.sym} 320 1820 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1820 0 0 {name=MCLP w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l139 lab=cgl}
C {lab_pin.sym} 580 1820 0 0 {name=l140 lab=ibc}
C {lab_pin.sym} 620 1850 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 620 1820 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 1820 0 0 {name=RL w=0.5u l=60u model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 900 1790 0 0 {name=l143 lab=rl}
C {lab_pin.sym} 900 1850 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1820 0 0 {name=CCL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1790 0 0 {name=l145 lab=cgl}
C {lab_pin.sym} 1200 1850 0 0 {name=l146 lab=vss}
T {Help low-pass} -200 1990 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2080 0 0 {name=RF w=0.5u l=288u model=rppd body=vss spiceprefix=X b=19 m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l147 lab=out}
C {lab_pin.sym} 0 2110 0 0 {name=l148 lab=filt}
C {sg13g2_pr/cap_cmim.sym} 300 2080 0 0 {name=CF model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2050 0 0 {name=l149 lab=filt}
C {lab_pin.sym} 300 2110 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=MPF w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 1 {name=l151 lab=filt}
C {lab_pin.sym} 580 2080 0 0 {name=l152 lab=pdel}
C {lab_pin.sym} 620 2110 0 1 {name=l153 lab=vref}
C {lab_pin.sym} 620 2080 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2080 0 0 {name=MDC w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2050 0 1 {name=l155 lab=pdel}
C {lab_pin.sym} 880 2080 0 0 {name=l156 lab=preset_n}
C {lab_pin.sym} 920 2110 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 920 2080 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MDS w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l159 lab=pdel}
C {lab_pin.sym} 1180 2080 0 0 {name=l160 lab=nref}
C {lab_pin.sym} 1220 2110 0 1 {name=l161 lab=pdel1}
C {lab_pin.sym} 1220 2080 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2080 0 0 {name=CD model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2050 0 0 {name=l163 lab=pdel}
C {lab_pin.sym} 1500 2110 0 0 {name=l164 lab=vss}
T {Help pair} -200 2250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MH0A w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l165 lab=ha}
C {lab_pin.sym} -20 2340 0 0 {name=l166 lab=ibc}
C {lab_pin.sym} 20 2370 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 2340 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2340 0 0 {name=MH0B w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 1 {name=l169 lab=hb}
C {lab_pin.sym} 280 2340 0 0 {name=l170 lab=ibc}
C {lab_pin.sym} 320 2370 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 320 2340 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/rppd.sym} 600 2340 0 0 {name=RD w=0.5u l=77u model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 600 2310 0 0 {name=l173 lab=ha}
C {lab_pin.sym} 600 2370 0 0 {name=l174 lab=hb}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2340 0 0 {name=MHA w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2310 0 1 {name=l175 lab=hda}
C {lab_pin.sym} 880 2340 0 0 {name=l176 lab=filt}
C {lab_pin.sym} 920 2370 0 1 {name=l177 lab=ha}
C {lab_pin.sym} 920 2340 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=MHB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l179 lab=hdb}
C {lab_pin.sym} 1180 2340 0 0 {name=l180 lab=vref}
C {lab_pin.sym} 1220 2370 0 1 {name=l181 lab=hb}
C {lab_pin.sym} 1220 2340 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2340 0 0 {name=MHDA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 1 {name=l183 lab=hda}
C {lab_pin.sym} 1480 2340 0 0 {name=l184 lab=hda}
C {lab_pin.sym} 1520 2370 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 1520 2340 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2340 0 0 {name=MHDB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2310 0 1 {name=l187 lab=hdb}
C {lab_pin.sym} 1780 2340 0 0 {name=l188 lab=hdb}
C {lab_pin.sym} 1820 2370 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 1820 2340 0 1 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2340 0 0 {name=MHXA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2310 0 1 {name=l191 lab=pa}
C {lab_pin.sym} 2080 2340 0 0 {name=l192 lab=hda}
C {lab_pin.sym} 2120 2370 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2120 2340 0 1 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MHXB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l195 lab=pbh}
C {lab_pin.sym} -20 2600 0 0 {name=l196 lab=hdb}
C {lab_pin.sym} 20 2630 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MHPA w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l199 lab=pa}
C {lab_pin.sym} 280 2600 0 0 {name=l200 lab=pa}
C {lab_pin.sym} 320 2630 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 320 2600 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=MHPB w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l203 lab=pbh}
C {lab_pin.sym} 580 2600 0 0 {name=l204 lab=pbh}
C {lab_pin.sym} 620 2630 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 620 2600 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2600 0 0 {name=MVB1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l207 lab=vb2}
C {lab_pin.sym} 880 2600 0 0 {name=l208 lab=ibc}
C {lab_pin.sym} 920 2630 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 920 2600 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MVB2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l211 lab=vb2}
C {lab_pin.sym} 1180 2600 0 0 {name=l212 lab=vb2}
C {lab_pin.sym} 1220 2630 0 1 {name=l213 lab=vbm}
C {lab_pin.sym} 1220 2600 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=MVB3 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 1 {name=l215 lab=vbm}
C {lab_pin.sym} 1480 2600 0 0 {name=l216 lab=vbm}
C {lab_pin.sym} 1520 2630 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1520 2600 0 1 {name=l218 lab=vss}
T {Positive help: i_hb - i_ha - it+} -200 2770 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MHPM w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l219 lab=hp}
C {lab_pin.sym} -20 2860 0 0 {name=l220 lab=hdb}
C {lab_pin.sym} 20 2890 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l222 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2860 0 0 {name=MHPS w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l223 lab=hp}
C {lab_pin.sym} 280 2860 0 0 {name=l224 lab=pa}
C {lab_pin.sym} 320 2890 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 320 2860 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2860 0 0 {name=MHPF w=0.75u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l227 lab=hp}
C {lab_pin.sym} 580 2860 0 0 {name=l228 lab=ibc}
C {lab_pin.sym} 620 2890 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 620 2860 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2860 0 0 {name=MHPX w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l231 lab=hpd}
C {lab_pin.sym} 880 2860 0 0 {name=l232 lab=vb2}
C {lab_pin.sym} 920 2890 0 1 {name=l233 lab=hp}
C {lab_pin.sym} 920 2860 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2860 0 0 {name=MHPD w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l235 lab=hpd}
C {lab_pin.sym} 1180 2860 0 0 {name=l236 lab=hpd}
C {lab_pin.sym} 1220 2890 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1220 2860 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2860 0 0 {name=MHPO w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 1 {name=l239 lab=stage1}
C {lab_pin.sym} 1480 2860 0 0 {name=l240 lab=hpd}
C {lab_pin.sym} 1520 2890 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 1520 2860 0 1 {name=l242 lab=vdd}
T {Negative help: i_ha - i_hb - it-} -200 3030 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MHNM w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l243 lab=hn}
C {lab_pin.sym} -20 3120 0 0 {name=l244 lab=hda}
C {lab_pin.sym} 20 3150 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 20 3120 0 1 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3120 0 0 {name=MHNS w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3090 0 1 {name=l247 lab=hn}
C {lab_pin.sym} 280 3120 0 0 {name=l248 lab=pbh}
C {lab_pin.sym} 320 3150 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 320 3120 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3120 0 0 {name=MHNF w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3090 0 1 {name=l251 lab=hn}
C {lab_pin.sym} 580 3120 0 0 {name=l252 lab=ibc}
C {lab_pin.sym} 620 3150 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 620 3120 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3120 0 0 {name=MHNX w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3090 0 1 {name=l255 lab=hnd}
C {lab_pin.sym} 880 3120 0 0 {name=l256 lab=vb2}
C {lab_pin.sym} 920 3150 0 1 {name=l257 lab=hn}
C {lab_pin.sym} 920 3120 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3120 0 0 {name=MHND w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 1 {name=l259 lab=hnd}
C {lab_pin.sym} 1180 3120 0 0 {name=l260 lab=hnd}
C {lab_pin.sym} 1220 3150 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1220 3120 0 1 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 3120 0 0 {name=MHNO w=0.45u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3090 0 1 {name=l263 lab=adc}
C {lab_pin.sym} 1480 3120 0 0 {name=l264 lab=hnd}
C {lab_pin.sym} 1520 3150 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 1520 3120 0 1 {name=l266 lab=vdd}
T {Preset of the integrator} -200 3290 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3380 0 0 {name=RAP w=0.5u l=9.8u model=rppd body=vss spiceprefix=X b=1 m=1}
C {lab_pin.sym} 0 3350 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 0 3410 0 0 {name=l268 lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3380 0 0 {name=MAP w=100u l=2u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3350 0 1 {name=l269 lab=plev}
C {lab_pin.sym} 280 3380 0 0 {name=l270 lab=plev}
C {lab_pin.sym} 320 3410 0 1 {name=l271 lab=sp}
C {lab_pin.sym} 320 3380 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3380 0 0 {name=MPS w=1.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3350 0 1 {name=l273 lab=plev}
C {lab_pin.sym} 580 3380 0 0 {name=l274 lab=nref}
C {lab_pin.sym} 620 3410 0 1 {name=l275 lab=pse}
C {lab_pin.sym} 620 3380 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3380 0 0 {name=MPE w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3350 0 1 {name=l277 lab=pse}
C {lab_pin.sym} 880 3380 0 0 {name=l278 lab=preset}
C {lab_pin.sym} 920 3410 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 920 3380 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3380 0 0 {name=MPV w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3350 0 1 {name=l281 lab=vint}
C {lab_pin.sym} 1180 3380 0 0 {name=l282 lab=preset_n}
C {lab_pin.sym} 1220 3410 0 1 {name=l283 lab=plev}
C {lab_pin.sym} 1220 3380 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3380 0 0 {name=M2R w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3350 0 1 {name=l285 lab=m2rd}
C {lab_pin.sym} 1480 3380 0 0 {name=l286 lab=v1p}
C {lab_pin.sym} 1520 3410 0 1 {name=l287 lab=m2rs}
C {lab_pin.sym} 1520 3380 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3380 0 0 {name=M2RS w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3350 0 1 {name=l289 lab=m2rs}
C {lab_pin.sym} 1780 3380 0 0 {name=l290 lab=vdd}
C {lab_pin.sym} 1820 3410 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 1820 3380 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3380 0 0 {name=ML2R w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3350 0 1 {name=l293 lab=m2rd}
C {lab_pin.sym} 2080 3380 0 0 {name=l294 lab=ibc}
C {lab_pin.sym} 2120 3410 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 2120 3380 0 1 {name=l296 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MF w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} -20 3640 0 0 {name=l298 lab=m2rd}
C {lab_pin.sym} 20 3670 0 1 {name=l299 lab=v1p}
C {lab_pin.sym} 20 3640 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3640 0 0 {name=MFS w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3610 0 1 {name=l301 lab=v1p}
C {lab_pin.sym} 280 3640 0 0 {name=l302 lab=nref}
C {lab_pin.sym} 320 3670 0 1 {name=l303 lab=mfe}
C {lab_pin.sym} 320 3640 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3640 0 0 {name=MFE w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3610 0 1 {name=l305 lab=mfe}
C {lab_pin.sym} 580 3640 0 0 {name=l306 lab=preset}
C {lab_pin.sym} 620 3670 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 620 3640 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3640 0 0 {name=MFK w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3610 0 1 {name=l309 lab=v1p}
C {lab_pin.sym} 880 3640 0 0 {name=l310 lab=nref}
C {lab_pin.sym} 920 3670 0 1 {name=l311 lab=vss}
C {lab_pin.sym} 920 3640 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3640 0 0 {name=MPW w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3610 0 1 {name=l313 lab=stage1}
C {lab_pin.sym} 1180 3640 0 0 {name=l314 lab=preset}
C {lab_pin.sym} 1220 3670 0 1 {name=l315 lab=v1p}
C {lab_pin.sym} 1220 3640 0 1 {name=l316 lab=vss}
T {Wire loads} -200 3810 0 0 0.4 0.4 {}
C {capa.sym} 0 3900 0 0 {name=CW1 value=10f}
C {lab_pin.sym} 0 3870 0 0 {name=l317 lab=in}
C {lab_pin.sym} 0 3930 0 0 {name=l318 lab=vss}
C {capa.sym} 300 3900 0 0 {name=CW2 value=5f}
C {lab_pin.sym} 300 3870 0 0 {name=l319 lab=vint}
C {lab_pin.sym} 300 3930 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4100 0 0 {name=MDS2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4070 0 1 {name=l901 lab=pdel1}
C {lab_pin.sym} 1180 4100 0 0 {name=l902 lab=nref}
C {lab_pin.sym} 1220 4130 0 1 {name=l903 lab=pdel2}
C {lab_pin.sym} 1220 4100 0 1 {name=l904 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 4100 0 0 {name=MDS3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4070 0 1 {name=l905 lab=pdel2}
C {lab_pin.sym} 1480 4100 0 0 {name=l906 lab=nref}
C {lab_pin.sym} 1520 4130 0 1 {name=l907 lab=pdel3}
C {lab_pin.sym} 1520 4100 0 1 {name=l908 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4100 0 0 {name=MDS4 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4070 0 1 {name=l909 lab=pdel3}
C {lab_pin.sym} 1780 4100 0 0 {name=l910 lab=nref}
C {lab_pin.sym} 1820 4130 0 1 {name=l911 lab=vss}
C {lab_pin.sym} 1820 4100 0 1 {name=l912 lab=vss}

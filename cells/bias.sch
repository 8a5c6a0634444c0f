v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=iref}
C {opin.sym} -600 -370 0 0 {name=p2 lab=vbp}
C {opin.sym} -600 -340 0 0 {name=p3 lab=vcp}
C {opin.sym} -600 -310 0 0 {name=p4 lab=vcn}
C {opin.sym} -600 -280 0 0 {name=p5 lab=vbn}
C {opin.sym} -600 -250 0 0 {name=p6 lab=vbc}
C {opin.sym} -600 -220 0 0 {name=p7 lab=vref}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=ibc}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=irst}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 w=5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l100 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l103 lab=vss}
T {reference unit, 10 uA from iref, plain diode so the bias has one state} 30 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MFN1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l104 lab=fn1}
C {lab_pin.sym} 240 0 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l106 lab=iref}
C {lab_pin.sym} 280 0 0 1 {name=l107 lab=vss}
T {three pseudo-resistors, about 10 MOhm} 290 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MFN2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l108 lab=fn2}
C {lab_pin.sym} 500 0 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l110 lab=fn1}
C {lab_pin.sym} 540 0 0 1 {name=l111 lab=vss}
T {with 5 pF in the core, corner near 3 kHz} 550 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MFN3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l112 lab=vbn}
C {lab_pin.sym} 760 0 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l114 lab=fn2}
C {lab_pin.sym} 800 0 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP5 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l116 lab=vbcd}
C {lab_pin.sym} 1020 0 0 0 {name=l117 lab=pd}
C {lab_pin.sym} 1060 -30 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l119 lab=vdd}
T {12.5 uA into the vbc replica} 1070 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN5 w=1.2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l120 lab=vbcd}
C {lab_pin.sym} 1280 0 0 0 {name=l121 lab=vbcd}
C {lab_pin.sym} 1320 30 0 1 {name=l122 lab=cbb}
C {lab_pin.sym} 1320 0 0 1 {name=l123 lab=vss}
T {sink cascode replica, density of M5C} 1330 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R5 w=0.5u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l124 lab=cbb}
C {lab_pin.sym} 0 250 0 0 {name=l125 lab=vss}
T {lifts vbc so s5 sits near 0.2 V} 30 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MFBC1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l126 lab=bc1}
C {lab_pin.sym} 240 220 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 280 250 0 1 {name=l128 lab=vbcd}
C {lab_pin.sym} 280 220 0 1 {name=l129 lab=vss}
T {three pseudo-resistors filter vbc} 290 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MFBC2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l130 lab=bc2}
C {lab_pin.sym} 500 220 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 540 250 0 1 {name=l132 lab=bc1}
C {lab_pin.sym} 540 220 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MFBC3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l134 lab=vbc}
C {lab_pin.sym} 760 220 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 800 250 0 1 {name=l136 lab=bc2}
C {lab_pin.sym} 800 220 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MN1 w=25u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l138 lab=pd}
C {lab_pin.sym} 1020 220 0 0 {name=l139 lab=vbn}
C {lab_pin.sym} 1060 250 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 1060 220 0 1 {name=l141 lab=vss}
T {50 uA for the PMOS reference, no cascode, because vbc comes from pd} 1070 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MP0 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 250 0 1 {name=l142 lab=pd}
C {lab_pin.sym} 1280 220 0 0 {name=l143 lab=pd}
C {lab_pin.sym} 1320 190 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1320 220 0 1 {name=l145 lab=vdd}
T {4 fingers of the fold unit, 12.5 uA each} 1330 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MFP1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l146 lab=fp1}
C {lab_pin.sym} -20 440 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 410 0 1 {name=l148 lab=pd}
C {lab_pin.sym} 20 440 0 1 {name=l149 lab=vdd}
T {three pseudo-resistors, about 10 MOhm} 30 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=MFP2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 470 0 1 {name=l150 lab=fp2}
C {lab_pin.sym} 240 440 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 280 410 0 1 {name=l152 lab=fp1}
C {lab_pin.sym} 280 440 0 1 {name=l153 lab=vdd}
T {with 10 pF in the core, corner near 1.5 kHz} 290 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MFP3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l154 lab=vbp}
C {lab_pin.sym} 500 440 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 540 410 0 1 {name=l156 lab=fp2}
C {lab_pin.sym} 540 440 0 1 {name=l157 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MN2C w=5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l158 lab=cpd}
C {lab_pin.sym} 760 440 0 0 {name=l159 lab=vbcd}
C {lab_pin.sym} 800 470 0 1 {name=l160 lab=n2}
C {lab_pin.sym} 800 440 0 1 {name=l161 lab=vss}
T {10 uA for vcp} 810 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MN2 w=5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l162 lab=n2}
C {lab_pin.sym} 1020 440 0 0 {name=l163 lab=vbn}
C {lab_pin.sym} 1060 470 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 1060 440 0 1 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MP2 w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l168 lab=cpd}
C {lab_pin.sym} -20 660 0 0 {name=l169 lab=cpd}
C {lab_pin.sym} 20 630 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l171 lab=vdd}
T {M2 replica at 24 times its current density, so M4 keeps about 0.3 V at every passive corner} 30 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MFCP1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l172 lab=cp1}
C {lab_pin.sym} 240 660 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 280 690 0 1 {name=l174 lab=cpd}
C {lab_pin.sym} 280 660 0 1 {name=l175 lab=vss}
T {three pseudo-resistors filter vcp} 290 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MFCP2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l176 lab=cp2}
C {lab_pin.sym} 500 660 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 540 690 0 1 {name=l178 lab=cp1}
C {lab_pin.sym} 540 660 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MFCP3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l180 lab=vcp}
C {lab_pin.sym} 760 660 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 800 690 0 1 {name=l182 lab=cp2}
C {lab_pin.sym} 800 660 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MP3 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l184 lab=cnd}
C {lab_pin.sym} 1020 660 0 0 {name=l185 lab=pd}
C {lab_pin.sym} 1060 630 0 1 {name=l186 lab=vdd}
C {lab_pin.sym} 1060 660 0 1 {name=l187 lab=vdd}
T {12.5 uA into the vcn replica} 1070 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MN3 w=0.8u l=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l188 lab=cnd}
C {lab_pin.sym} 1280 660 0 0 {name=l189 lab=cnd}
C {lab_pin.sym} 1320 690 0 1 {name=l190 lab=cnb}
C {lab_pin.sym} 1320 660 0 1 {name=l191 lab=vss}
T {M3 replica at its current density} 1330 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=R2 w=0.5u l=43u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 850 0 0 {name=l192 lab=cnb}
C {lab_pin.sym} 0 910 0 0 {name=l193 lab=vss}
T {sets M1 drain near 0.3 V} 30 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 880 0 0 {name=MFCN1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 910 0 1 {name=l194 lab=cn1}
C {lab_pin.sym} 240 880 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 280 850 0 1 {name=l196 lab=cnd}
C {lab_pin.sym} 280 880 0 1 {name=l197 lab=vdd}
T {three pseudo-resistors filter vcn} 290 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MFCN2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 1 {name=l198 lab=cn2}
C {lab_pin.sym} 500 880 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 540 850 0 1 {name=l200 lab=cn1}
C {lab_pin.sym} 540 880 0 1 {name=l201 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 880 0 0 {name=MFCN3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 910 0 1 {name=l202 lab=vcn}
C {lab_pin.sym} 760 880 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 800 850 0 1 {name=l204 lab=cn2}
C {lab_pin.sym} 800 880 0 1 {name=l205 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MP4 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 910 0 1 {name=l206 lab=vr1}
C {lab_pin.sym} 1020 880 0 0 {name=l207 lab=pd}
C {lab_pin.sym} 1060 850 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} 1060 880 0 1 {name=l209 lab=vdd}
T {vref current 12.5 uA} 1070 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 880 0 0 {name=MP4C w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 910 0 1 {name=l210 lab=vref}
C {lab_pin.sym} 1280 880 0 0 {name=l211 lab=cpd}
C {lab_pin.sym} 1320 850 0 1 {name=l212 lab=vr1}
C {lab_pin.sym} 1320 880 0 1 {name=l213 lab=vdd}
T {cascode, vref follows rppd only} 1330 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R3 w=0.5u l=52.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l214 lab=vref}
C {lab_pin.sym} 0 1130 0 0 {name=l215 lab=vss}
T {vref 0.35 V at typ, 0.33 to 0.37 V over corners} 30 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MN4C w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l216 lab=ibc}
C {lab_pin.sym} 240 1100 0 0 {name=l217 lab=vbcd}
C {lab_pin.sym} 280 1130 0 1 {name=l218 lab=n4}
C {lab_pin.sym} 280 1100 0 1 {name=l219 lab=vss}
T {ibc 1 uA sink} 290 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MN4 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l220 lab=n4}
C {lab_pin.sym} 500 1100 0 0 {name=l221 lab=vbn}
C {lab_pin.sym} 540 1130 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 540 1100 0 1 {name=l223 lab=vss}
T {one tenth of a unit} 550 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MN6C w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l224 lab=irst}
C {lab_pin.sym} 760 1100 0 0 {name=l225 lab=vbcd}
C {lab_pin.sym} 800 1130 0 1 {name=l226 lab=n6}
C {lab_pin.sym} 800 1100 0 1 {name=l227 lab=vss}
T {irst sink} 810 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MN6 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l228 lab=n6}
C {lab_pin.sym} 1020 1100 0 0 {name=l229 lab=vbn}
C {lab_pin.sym} 1060 1130 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 1060 1100 0 1 {name=l231 lab=vss}
T {one thirty-third of a unit, 0.3 uA} 1070 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MFPN1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l400 lab=pd}
C {lab_pin.sym} -20 1320 0 0 {name=l401 lab=vdd}
C {lab_pin.sym} 20 1350 0 1 {name=l402 lab=fpn1}
C {lab_pin.sym} 20 1320 0 1 {name=l403 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=MFPN2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l404 lab=fpn1}
C {lab_pin.sym} 240 1320 0 0 {name=l405 lab=vdd}
C {lab_pin.sym} 280 1350 0 1 {name=l406 lab=fpn2}
C {lab_pin.sym} 280 1320 0 1 {name=l407 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=MFPN3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l408 lab=fpn2}
C {lab_pin.sym} 500 1320 0 0 {name=l409 lab=vdd}
C {lab_pin.sym} 540 1350 0 1 {name=l410 lab=vbp}
C {lab_pin.sym} 540 1320 0 1 {name=l411 lab=vss}
T {NMOS stack beside MFP1 to MFP3, gates on vdd} 30 1360 0 0 0.15 0.15 {}
T {PMOS stack alone: weak inversion at slow_cold,} 290 1360 0 0 0.15 0.15 {}
T {M4 gate leakage lifted vbp 25 mV above pd} 550 1360 0 0 0.15 0.15 {}

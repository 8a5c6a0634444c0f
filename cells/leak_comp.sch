v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lab_pin.sym} 60 -80 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 420 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2540 -80 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 460 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 820 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 1320 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 820 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1320 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 820 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1360 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 820 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1320 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 40 1720 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 2220 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1720 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2220 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1720 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 2240 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1160 0 1 {name=l25 sig_type=std_logic lab=cgl}
C {lab_pin.sym} 400 1000 0 1 {name=l26 sig_type=std_logic lab=cgu}
C {lab_pin.sym} 400 1060 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3000 1160 0 1 {name=l28 sig_type=std_logic lab=pdel}
C {lab_pin.sym} 2520 1160 0 1 {name=l29 sig_type=std_logic lab=filt}
C {lab_pin.sym} 3380 300 0 1 {name=l32 sig_type=std_logic lab=in}
C {lab_pin.sym} 1900 1980 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 2010 0 1 {name=l48 sig_type=std_logic lab=plev}
C {lab_pin.sym} 1900 1950 0 1 {name=l49 sig_type=std_logic lab=sp}
C {lab_pin.sym} 120 30 0 1 {name=l50 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 2020 1060 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1030 0 1 {name=l57 sig_type=std_logic lab=in}
C {lab_pin.sym} 2020 1090 0 1 {name=l58 sig_type=std_logic lab=out}
C {lab_pin.sym} 1660 900 0 0 {name=l59 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 1700 1060 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1090 0 1 {name=l61 sig_type=std_logic lab=rl}
C {lab_pin.sym} 120 930 0 1 {name=l62 sig_type=std_logic lab=rs}
C {lab_pin.sym} 80 900 0 0 {name=l63 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 240 1000 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1230 0 0 {name=l65 sig_type=std_logic lab=nref}
C {lab_pin.sym} 120 1200 0 1 {name=l69 sig_type=std_logic lab=vref}
C {lab_pin.sym} 80 1230 0 0 {name=l70 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2820 900 0 0 {name=l71 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2820 1100 0 0 {name=l72 sig_type=std_logic lab=nref}
C {lab_pin.sym} 3300 930 0 1 {name=l79 sig_type=std_logic lab=ha}
C {lab_pin.sym} 3260 900 0 0 {name=l80 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 3500 930 0 1 {name=l81 sig_type=std_logic lab=hb}
C {lab_pin.sym} 3300 1030 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3300 1060 0 1 {name=l83 sig_type=std_logic lab=hda}
C {lab_pin.sym} 3260 1030 0 0 {name=l84 sig_type=std_logic lab=filt}
C {lab_pin.sym} 3500 1030 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3500 1060 0 1 {name=l86 sig_type=std_logic lab=hdb}
C {lab_pin.sym} 3460 1030 0 0 {name=l87 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1160 1830 0 1 {name=l89 sig_type=std_logic lab=hn}
C {lab_pin.sym} 1120 1800 0 0 {name=l90 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 980 2130 0 0 {name=l91 sig_type=std_logic lab=hda}
C {lab_pin.sym} 980 1800 0 0 {name=l93 sig_type=std_logic lab=pbh}
C {lab_pin.sym} 1160 2000 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 2000 0 0 {name=l95 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 3600 930 0 0 {name=l96 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3780 930 0 1 {name=l97 sig_type=std_logic lab=pbh}
C {lab_pin.sym} 420 1830 0 1 {name=l98 sig_type=std_logic lab=hpd}
C {lab_pin.sym} 260 1830 0 1 {name=l99 sig_type=std_logic lab=hp}
C {lab_pin.sym} 220 1800 0 0 {name=l100 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 80 2130 0 0 {name=l101 sig_type=std_logic lab=hdb}
C {lab_pin.sym} 560 1830 0 1 {name=l102 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 1800 0 0 {name=l103 sig_type=std_logic lab=pa}
C {lab_pin.sym} 260 2000 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l105 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 3600 1230 0 0 {name=l106 sig_type=std_logic lab=hda}
C {lab_pin.sym} 3740 1230 0 0 {name=l107 sig_type=std_logic lab=hdb}
C {lab_pin.sym} 580 300 0 1 {name=l108 sig_type=std_logic lab=preset}
C {lab_pin.sym} 540 330 0 0 {name=l109 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2960 300 0 1 {name=l119 sig_type=std_logic lab=q}
C {lab_pin.sym} 2920 330 0 0 {name=l120 sig_type=std_logic lab=nr}
C {lab_pin.sym} 260 300 0 1 {name=l121 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2600 180 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2600 210 0 1 {name=l123 sig_type=std_logic lab=in}
C {lab_pin.sym} 2560 180 0 0 {name=l124 sig_type=std_logic lab=vint}
C {lab_pin.sym} 2600 150 0 1 {name=l125 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2800 180 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 150 0 1 {name=l127 sig_type=std_logic lab=sr}
C {lab_pin.sym} 1900 2130 0 1 {name=l128 sig_type=std_logic lab=pse}
C {lab_pin.sym} 1860 2160 0 0 {name=l129 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2680 1200 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1230 0 1 {name=l131 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1900 2080 0 1 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 2080 0 0 {name=l133 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2080 1980 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2010 0 1 {name=l135 sig_type=std_logic lab=vint}
C {lab_pin.sym} 2040 1980 0 0 {name=l136 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2960 0 0 1 {name=l141 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 400 30 0 1 {name=l142 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 400 200 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 230 0 1 {name=l144 sig_type=std_logic lab=vbm}
C {lab_pin.sym} 2380 1000 0 1 {name=l145 sig_type=std_logic lab=out}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=out}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=vref}
C {iopin.sym} 3520 400 0 0 {name=p3 lab=in}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=ibc}
C {ipin.sym} -400 -80 0 0 {name=p5 lab=preset_n}
C {iopin.sym} -400 -40 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 2 1 {name=MB0 w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 2 1 {name=MPN w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 330 0 0 {name=MNN w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 330 0 0 {name=MI1 w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 2 1 {name=MI2 w=0.6u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2600 40 0 0 {name=RA w=0.5u l=96u model=rppd body=vss spiceprefix=X b=19 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 180 2 1 {name=MOA w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2800 40 0 0 {name=RAR w=0.5u l=96u model=rppd body=vss spiceprefix=X b=19 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 180 2 1 {name=MOR w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 330 0 1 {name=MNR w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 330 0 0 {name=MNC w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 0 2 0 {name=MTH w=0.33u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 0 2 0 {name=MPD w=2u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 0 2 1 {name=MPB w=10u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1000 2 0 {name=MCR w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1230 0 0 {name=MCS w=0.15u l=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 2 1 {name=MCP w=2.1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 120 1030 0 0 {name=RU w=0.5u l=94u model=rppd body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1230 0 0 {name=MCV w=2u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 1030 0 0 {name=CCU model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1060 0 0 {name=MCL w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1060 0 0 {name=MCLR w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 900 2 1 {name=MCLP w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1700 1190 0 0 {name=RL w=0.5u l=60u model=rppd body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/cap_cmim.sym} 1840 1190 0 0 {name=CCL model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2380 1030 0 0 {name=RF w=0.5u l=36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1060 0 1 {name=l400 sig_type=std_logic lab=fs[0]}
C {sg13g2_pr/rppd.sym} 2380 1160 0 0 {name=RFS[0:19] w=0.5u l=288u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2380 1130 0 1 {name=l401 sig_type=std_logic lab=fs[0:19]}
C {lab_pin.sym} 2380 1190 0 1 {name=l402 sig_type=std_logic lab=fs[1:19],filt}
C {sg13g2_pr/cap_cmim.sym} 2520 1190 0 0 {name=CF model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1200 0 0 {name=MPF w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 900 2 1 {name=MDC w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 1100 0 0 {name=MDS w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 1190 0 0 {name=CD model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 900 2 1 {name=MH0A w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 900 2 1 {name=MH0B w=2u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3380 960 0 0 {name=RD w=0.5u l=77u model=rppd body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 1030 2 1 {name=MHA w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 1030 2 1 {name=MHB w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 1230 0 1 {name=MHDA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 1230 0 0 {name=MHDB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 1230 0 0 {name=MHXA w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3760 1230 0 0 {name=MHXB w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 900 2 0 {name=MHPA w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3760 900 2 1 {name=MHPB w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 0 2 1 {name=MVB1 w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=MVB2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 330 0 0 {name=MVB3 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2130 0 0 {name=MHPM w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1800 2 1 {name=MHPS w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 1800 2 1 {name=MHPF w=0.75u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2000 0 0 {name=MHPX w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 2 1 {name=MHPD w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 1800 2 1 {name=MHPO w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2130 0 0 {name=MHNM w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 2 1 {name=MHNS w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 1800 2 1 {name=MHNF w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 2000 0 0 {name=MHNX w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1900 1840 0 0 {name=RAP w=0.5u l=9.8u model=rppd body=vss spiceprefix=X b=1 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1980 2 1 {name=MAP w=100u l=2u ng=100 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2080 0 0 {name=MPS w=1.75u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2160 0 0 {name=MPE w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 1980 2 1 {name=MPV w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 3380 330 0 0 {name=CW1 value=10f}
N 120 30 100 30 {}
N 100 30 80 30 {}
N 80 30 80 0 {}
N 260 300 240 300 {}
N 240 300 220 300 {}
N 220 300 220 330 {}
N 400 170 380 170 {}
N 380 170 360 170 {}
N 360 170 360 200 {}
N 400 300 380 300 {}
N 380 300 360 300 {}
N 360 300 360 330 {}
N 80 0 80 -55 {}
N 220 0 220 -55 {}
N 360 0 360 -55 {}
N 80 -55 360 -55 {}
N 260 30 260 300 {}
N 400 30 400 170 {}
N 400 230 400 300 {}
N 540 0 540 330 {}
N 580 30 580 300 {}
N 120 -30 120 -80 {}
N 120 0 120 -30 {}
N 260 -30 260 -80 {}
N 260 0 260 -30 {}
N 260 360 260 420 {}
N 260 330 260 360 {}
N 400 -30 400 -80 {}
N 400 0 400 -30 {}
N 400 360 400 420 {}
N 400 330 400 360 {}
N 580 360 580 420 {}
N 580 330 580 360 {}
N 580 -30 580 -80 {}
N 580 0 580 -30 {}
N 60 -80 680 -80 {}
N 60 420 680 420 {}
N 2600 70 2600 150 {}
N 2800 70 2800 150 {}
N 2560 180 2540 180 {}
N 2540 180 2540 240 {}
N 2540 240 2740 240 {}
N 2740 240 2760 240 {}
N 2760 240 2760 180 {}
N 2800 210 2780 210 {}
N 2780 210 2780 300 {}
N 2780 300 2800 300 {}
N 2800 300 2820 300 {}
N 2820 300 2820 330 {}
N 2820 330 2920 330 {}
N 2920 30 2920 260 {}
N 2920 260 2960 260 {}
N 2960 260 2960 300 {}
N 3080 30 3100 30 {}
N 3100 30 3120 30 {}
N 3120 30 3120 0 {}
N 2920 260 3080 260 {}
N 3080 260 3080 30 {}
N 3120 0 3220 0 {}
N 2600 210 2600 400 {}
N 3260 30 3260 400 {}
N 2600 10 2600 -80 {}
N 2800 10 2800 -80 {}
N 2780 360 2780 460 {}
N 2780 330 2780 360 {}
N 2960 360 2960 460 {}
N 2960 330 2960 360 {}
N 2920 -30 2920 -80 {}
N 2920 0 2920 -30 {}
N 3080 -30 3080 -80 {}
N 3080 0 3080 -30 {}
N 3260 -30 3260 -80 {}
N 3260 0 3260 -30 {}
N 3380 360 3380 460 {}
N 2540 -80 4460 -80 {}
N 2540 460 4460 460 {}
N 120 930 120 960 {}
N 120 960 120 1000 {}
N 120 960 240 960 {}
N 240 960 240 970 {}
N 240 1030 260 1030 {}
N 260 1030 280 1030 {}
N 280 1030 280 1000 {}
N 240 1030 260 1030 {}
N 260 1030 260 1200 {}
N 120 1060 120 1200 {}
N 280 1000 400 1000 {}
N 120 870 120 820 {}
N 120 900 120 870 {}
N 260 1260 260 1320 {}
N 260 1230 260 1260 {}
N 120 1260 120 1320 {}
N 120 1230 120 1260 {}
N 40 820 1540 820 {}
N 40 1320 1540 1320 {}
N 1700 930 1700 1030 {}
N 1700 1030 1680 1030 {}
N 1680 1030 1660 1030 {}
N 1660 1030 1660 1060 {}
N 1700 1090 1700 1160 {}
N 1660 1060 1640 1060 {}
N 1640 1060 1640 1110 {}
N 1640 1110 1840 1110 {}
N 1840 1110 1840 1160 {}
N 1840 1110 1960 1110 {}
N 1960 1110 1960 1060 {}
N 1960 1060 1980 1060 {}
N 1700 870 1700 820 {}
N 1700 900 1700 870 {}
N 1700 1220 1700 1320 {}
N 1840 1220 1840 1320 {}
N 1620 820 2140 820 {}
N 1620 1320 2140 1320 {}
N 2520 1130 2520 1160 {}
N 2520 1130 2680 1130 {}
N 2680 1130 2680 1170 {}
N 2860 930 2860 1070 {}
N 2860 960 3000 960 {}
N 3000 960 3000 1160 {}
N 2860 960 2740 960 {}
N 2740 960 2640 960 {}
N 2640 960 2640 1200 {}
N 2520 1220 2520 1360 {}
N 2860 870 2860 820 {}
N 2860 900 2860 870 {}
N 2860 1130 2860 1360 {}
N 2860 1100 2860 1130 {}
N 3000 1220 3000 1360 {}
N 2320 820 3080 820 {}
N 2320 1360 3080 1360 {}
N 3300 930 3300 1000 {}
N 3500 930 3500 1000 {}
N 3300 930 3380 930 {}
N 3380 990 3380 1000 {}
N 3380 1000 3500 1000 {}
N 3300 960 3300 930 {}
N 3260 900 3260 845 {}
N 3460 900 3460 845 {}
N 3260 845 3460 845 {}
N 3300 1060 3260 1060 {}
N 3260 1060 3260 1200 {}
N 3500 1060 3500 1200 {}
N 3260 1200 3280 1200 {}
N 3280 1200 3300 1200 {}
N 3300 1200 3300 1230 {}
N 3500 1200 3480 1200 {}
N 3480 1200 3460 1200 {}
N 3460 1200 3460 1230 {}
N 3640 1200 3600 1200 {}
N 3600 1200 3600 930 {}
N 3780 1200 3780 930 {}
N 3600 930 3620 930 {}
N 3620 930 3640 930 {}
N 3640 930 3640 900 {}
N 3780 930 3760 930 {}
N 3760 930 3740 930 {}
N 3740 930 3740 900 {}
N 3300 870 3300 820 {}
N 3300 900 3300 870 {}
N 3500 870 3500 820 {}
N 3500 900 3500 870 {}
N 3260 1260 3260 1320 {}
N 3260 1230 3260 1260 {}
N 3500 1260 3500 1320 {}
N 3500 1230 3500 1260 {}
N 3640 1260 3640 1320 {}
N 3640 1230 3640 1260 {}
N 3780 1260 3780 1320 {}
N 3780 1230 3780 1260 {}
N 3600 870 3600 820 {}
N 3600 900 3600 870 {}
N 3780 870 3780 820 {}
N 3780 900 3780 870 {}
N 3220 820 3900 820 {}
N 3220 1320 3900 1320 {}
N 120 1830 120 1900 {}
N 120 1900 120 2100 {}
N 120 1900 260 1900 {}
N 260 1830 260 1900 {}
N 260 2030 260 2060 {}
N 260 2060 120 2060 {}
N 420 1830 400 1830 {}
N 400 1830 380 1830 {}
N 380 1830 380 1800 {}
N 420 1830 420 1970 {}
N 420 1970 260 1970 {}
N 380 1800 380 1755 {}
N 380 1755 520 1755 {}
N 520 1755 520 1800 {}
N 120 1770 120 1720 {}
N 120 1800 120 1770 {}
N 260 1770 260 1720 {}
N 260 1800 260 1770 {}
N 120 2160 120 2220 {}
N 120 2130 120 2160 {}
N 420 1770 420 1720 {}
N 420 1800 420 1770 {}
N 560 1770 560 1720 {}
N 560 1800 560 1770 {}
N 40 1720 700 1720 {}
N 40 2220 700 2220 {}
N 1020 1830 1020 1900 {}
N 1020 1900 1020 2100 {}
N 1020 1900 1160 1900 {}
N 1160 1830 1160 1900 {}
N 1160 2030 1160 2060 {}
N 1160 2060 1020 2060 {}
N 1020 1770 1020 1720 {}
N 1020 1800 1020 1770 {}
N 1160 1770 1160 1720 {}
N 1160 1800 1160 1770 {}
N 1020 2160 1020 2220 {}
N 1020 2130 1020 2160 {}
N 1900 1870 1900 1950 {}
N 1900 2010 1880 2010 {}
N 1880 2010 1860 2010 {}
N 1860 2010 1860 1980 {}
N 1900 2010 1900 2050 {}
N 1900 2110 1900 2130 {}
N 2080 1950 2080 1930 {}
N 2080 1930 1960 1930 {}
N 1960 1930 1960 2010 {}
N 1960 2010 1900 2010 {}
N 1900 1810 1900 1720 {}
N 1900 2190 1900 2240 {}
N 1900 2160 1900 2190 {}
N 1840 1720 2260 1720 {}
N 1840 2240 2260 2240 {}
T {2/2 ibc diode} 195 -26 0 0 0.25 0.25 {}
T {1/2 half ibc} 335 -26 0 0 0.25 0.25 {}
T {1/2 nref diode} 335 304 0 0 0.25 0.25 {}
T {0.5/2} 475 -26 0 0 0.25 0.25 {}
T {0.5/2 cascode gate} 475 174 0 0 0.25 0.25 {}
T {0.5/2} 475 304 0 0 0.25 0.25 {}
T {0.6/1} 655 -26 0 0 0.25 0.25 {}
T {0.3/1 preset inverter} 655 304 0 0 0.25 0.25 {}
T {Bias and preset inverter} 40 -160 0 0 0.5 0.5 {}
T {OTA (out against vref), NMOS split pair, PMOS mirror} 920 -160 0 0 0.5 0.5 {}
T {Second stage and integrator} 1820 -160 0 0 0.5 0.5 {}
T {0.3 MOhm wcs degeneration} 2695 24 0 0 0.25 0.25 {}
T {1/2 output device} 2675 154 0 0 0.25 0.25 {}
T {copy of RA} 2895 24 0 0 0.25 0.25 {}
T {1/2 copy of MOA} 2875 154 0 0 0.25 0.25 {}
T {1/2} 2570 304 0 0 0.25 0.25 {}
T {1/2} 3035 304 0 0 0.25 0.25 {}
T {0.33/2 help threshold} 2710 -26 0 0 0.25 0.25 {}
T {2/2 x2} 2870 -26 0 0 0.25 0.25 {}
T {10/2 x10 help into in} 3335 -26 0 0 0.25 0.25 {}
T {in wiring} 3475 314 0 0 0.25 0.25 {}
T {Output device, replica, help device and sink} 2520 -160 0 0 0.5 0.5 {}
T {2.1/2 replica current} 195 874 0 0 0.25 0.25 {}
T {clamp threshold above vref} 215 1014 0 0 0.25 0.25 {}
T {2/1 replica of MCU} 30 974 0 0 0.25 0.25 {}
T {0.15/3 bleed} 335 1204 0 0 0.25 0.25 {}
T {2/2 returns RU current} 195 1204 0 0 0.25 0.25 {}
T {0.6 pF} 495 1014 0 0 0.25 0.25 {}
T {Upper clamp, threshold from vref and from a replica of in} 20 740 0 0 0.5 0.5 {}
T {1/2 bias} 1775 874 0 0 0.25 0.25 {}
T {2/1 replica of MCL} 1775 1034 0 0 0.25 0.25 {}
T {lifts the threshold} 1795 1174 0 0 0.25 0.25 {}
T {0.6 pF} 1935 1174 0 0 0.25 0.25 {}
T {2/1 lower clamp} 2095 1034 0 0 0.25 0.25 {}
T {Lower clamp} 1600 740 0 0 0.5 0.5 {}
T {3 MOhm} 2475 1014 0 0 0.25 0.25 {}
T {10 pF, 30 us with RF} 2615 1174 0 0 0.25 0.25 {}
T {short first segment, then 20 x 288 um, so out sees one small end} 2220 1215 0 0 0.25 0.25 {}
T {0.3/2 filt to vref} 2755 1174 0 0 0.25 0.25 {}
T {0.3/1 sets pdel in preset} 2935 874 0 0 0.25 0.25 {}
T {0.15/10 slow discharge} 2935 1074 0 0 0.25 0.25 {}
T {8 pF, release after the core} 3095 1174 0 0 0.25 0.25 {}
T {Help low-pass (30 us) and its preset} 2300 740 0 0 0.5 0.5 {}
T {2/2} 3375 874 0 0 0.25 0.25 {}
T {2/2 tail halves} 3575 874 0 0 0.25 0.25 {}
T {degenerates the help pair} 3475 944 0 0 0.25 0.25 {}
T {4/1 filt side} 3375 1004 0 0 0.25 0.25 {}
T {4/1 vref side} 3575 1004 0 0 0.25 0.25 {}
T {1/2} 3050 1204 0 0 0.25 0.25 {}
T {1/2} 3575 1204 0 0 0.25 0.25 {}
T {1/2} 3715 1204 0 0 0.25 0.25 {}
T {1/2} 3855 1204 0 0 0.25 0.25 {}
T {1/2} 3390 874 0 0 0.25 0.25 {}
T {1/2} 3855 874 0 0 0.25 0.25 {}
T {Help pair (filt against vref), degenerated} 3200 740 0 0 0.5 0.5 {}
T {1/2 copy of i_ha} 195 1774 0 0 0.25 0.25 {}
T {0.75/2 threshold +100 mV} 335 1774 0 0 0.25 0.25 {}
T {1/2 copy of i_hb} 195 2104 0 0 0.25 0.25 {}
T {1/1 conducts the excess only} 335 1974 0 0 0.25 0.25 {}
T {2/1} 495 1774 0 0 0.25 0.25 {}
T {0.15/10 into stage1} 635 1774 0 0 0.25 0.25 {}
T {Positive help, dead below +100 mV} 20 1640 0 0 0.5 0.5 {}
T {1/2 copy of i_hb} 1095 1774 0 0 0.25 0.25 {}
T {1/2 copy of i_ha} 1095 2104 0 0 0.25 0.25 {}
T {Negative help, dead above -15 mV} 920 1640 0 0 0.5 0.5 {}
T {RA/10} 1995 1824 0 0 0.25 0.25 {}
T {100/2 x100, 100 x MOA} 1975 1954 0 0 0.25 0.25 {}
T {1.75/1 preset current} 1975 2054 0 0 0.25 0.25 {}
T {2/1} 1975 2134 0 0 0.25 0.25 {}
T {2/1 plev to vint} 2155 1954 0 0 0.25 0.25 {}
T {Preset of vint} 1820 1640 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1800 2 1 {name=MHPK w=0.15u l=30u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 1720 780 1720 {}
N 780 1770 780 1720 {}
N 780 1800 780 1770 {}
C {lab_pin.sym} 740 1800 0 0 {name=l146 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 780 1830 0 1 {name=l147 sig_type=std_logic lab=hpd}
T {0.15/30, 5 nA from ibc keeps hpd defined} 795 1774 0 0 0.25 0.25 {}
C {lab_pin.sym} 920 -80 0 0 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 420 0 0 {name=l502 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -80 0 0 {name=l503 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 420 0 0 {name=l504 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1720 0 0 {name=l505 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 2220 0 0 {name=l506 sig_type=std_logic lab=vss}
N 920 -80 1100 -80 {}
N 1100 -80 1300 -80 {}
N 1300 -80 1460 -80 {}
N 1460 -80 1540 -80 {}
N 920 420 1200 420 {}
N 1200 420 1540 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 1 {name=MPA w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=MPO w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -30 1100 -80 {}
N 1300 -30 1300 -80 {}
C {lab_pin.sym} 1100 0 0 0 {name=l507 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 1 {name=l508 sig_type=std_logic lab=vdd}
N 1140 0 1200 0 {}
N 1200 0 1260 0 {}
N 1100 30 1100 60 {}
N 1100 60 1200 60 {}
N 1200 60 1200 0 {}
N 1100 60 1100 120 {}
N 1300 30 1300 80 {}
N 1300 80 1300 120 {}
N 1300 80 1560 80 {}
C {lab_pin.sym} 1100 60 0 0 {name=l509 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1560 80 0 1 {name=l510 sig_type=std_logic lab=stage1}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 150 0 1 {name=MA2 w=13.95u l=2u ng=31 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 150 0 1 {name=MA1 w=0.45u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 150 0 0 {name=MB1 w=0.45u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 150 0 0 {name=MB2 w=13.95u l=2u ng=31 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 120 940 -80 {}
N 1460 120 1460 -80 {}
C {lab_pin.sym} 980 150 0 1 {name=l511 sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 150 0 1 {name=l512 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 150 0 0 {name=l513 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1420 150 0 0 {name=l514 sig_type=std_logic lab=vref}
C {lab_pin.sym} 940 150 0 0 {name=l515 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 150 0 0 {name=l516 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 150 0 1 {name=l517 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 150 0 1 {name=l518 sig_type=std_logic lab=vss}
N 940 180 940 220 {}
N 940 220 1100 220 {}
N 1100 220 1200 220 {}
N 1200 220 1300 220 {}
N 1300 220 1460 220 {}
N 1460 220 1460 180 {}
N 1100 180 1100 220 {}
N 1300 180 1300 220 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 270 0 0 {name=MT w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 350 0 0 {name=MTS w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1200 220 1200 240 {}
N 1200 300 1200 320 {}
N 1200 380 1200 420 {}
C {lab_pin.sym} 1160 270 0 0 {name=l519 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1160 350 0 0 {name=l520 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1200 270 0 1 {name=l521 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 350 0 1 {name=l522 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 220 0 1 {name=l523 sig_type=std_logic lab=tail}
T {0.5/10 diode} 990 -26 0 0 0.25 0.25 {}
T {0.5/10 mirror} 1335 -26 0 0 0.25 0.25 {}
T {13.95/2 x31 dump} 760 124 0 0 0.25 0.25 {}
T {0.45/2 1/32 of a side} 1010 204 0 0 0.25 0.25 {}
T {0.45/2 1/32 of a side} 1320 204 0 0 0.25 0.25 {}
T {13.95/2 x31 dump} 1500 124 0 0 0.25 0.25 {}
T {0.15/10 x2 in series, tail 16 nA} 1235 314 0 0 0.25 0.25 {}
N 1840 -80 1920 -80 {}
N 1920 -80 2360 -80 {}
N 1840 420 1920 420 {}
N 1920 420 2220 420 {}
N 2220 420 2360 420 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=M2S w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 100 0 1 {name=M2 w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=ML2 w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 340 0 0 {name=ML2S w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1920 -30 1920 -80 {}
N 1920 30 1920 70 {}
N 1920 130 1920 190 {}
N 1920 190 1920 220 {}
N 1920 280 1920 310 {}
N 1920 370 1920 420 {}
C {lab_pin.sym} 1880 0 0 0 {name=l524 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1920 0 0 1 {name=l525 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 100 0 0 {name=l526 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 50 0 1 {name=l527 sig_type=std_logic lab=m2s}
C {lab_pin.sym} 1880 250 0 0 {name=l528 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1920 250 0 1 {name=l529 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 340 0 0 {name=l530 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 1920 340 0 1 {name=l531 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 295 0 1 {name=l532 sig_type=std_logic lab=ml2}
N 1960 100 2100 100 {}
N 2100 100 2100 130 {}
C {lab_pin.sym} 2100 100 0 1 {name=l533 sig_type=std_logic lab=stage1}
C {sg13g2_pr/cap_cmim.sym} 2100 160 2 0 {name=CINT model=cap_cmim w=141u l=141u m=1 spiceprefix=X}
N 1920 190 2100 190 {}
N 2100 190 2220 190 {}
N 2220 190 2220 270 {}
C {lab_pin.sym} 2220 190 0 1 {name=l534 sig_type=std_logic lab=vint}
C {capa.sym} 2220 300 0 0 {name=CW2 value=5f}
N 2220 330 2220 420 {}
T {2/1 off in preset} 1995 -26 0 0 0.25 0.25 {}
T {8/1 wide, so stage1 sits near the mirror diode} 1985 74 0 0 0.25 0.25 {}
T {0.5/2 load} 1995 224 0 0 0.25 0.25 {}
T {1/1 off in preset} 1995 314 0 0 0.25 0.25 {}
T {30 pF Miller} 2195 144 0 0 0.25 0.25 {}
T {vint wiring} 2315 284 0 0 0.25 0.25 {}
N 940 1720 1440 1720 {}
N 940 2220 1440 2220 {}
C {lab_pin.sym} 1160 1970 0 1 {name=l535 sig_type=std_logic lab=stage1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=MHNXD w=6.45u l=1u ng=43 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 1970 1320 1720 {}
N 1320 2030 1320 2060 {}
N 1320 2060 1160 2060 {}
C {lab_pin.sym} 1280 2000 0 0 {name=l536 sig_type=std_logic lab=vb2}
C {lab_pin.sym} 1320 2000 0 1 {name=l537 sig_type=std_logic lab=vss}
T {0.15/4 threshold -15 mV} 1235 1774 0 0 0.25 0.25 {}
T {0.15/1, 1/44 of the excess out of stage1} 1185 1944 0 0 0.25 0.25 {}
T {6.45/1 x43 dump} 1375 1974 0 0 0.25 0.25 {}
T {Preset of stage1 from a diode replica of the second stage} 2420 1640 0 0 0.5 0.5 {}
N 2440 1720 2520 1720 {}
N 2520 1720 2840 1720 {}
N 2840 1720 3100 1720 {}
N 2440 2220 2520 2220 {}
N 2520 2220 3100 2220 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1800 0 0 {name=M2RS w=16u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1900 0 0 {name=M2R w=64u l=1u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2020 0 0 {name=ML2R w=4u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 2110 0 0 {name=ML2RS w=8u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 1770 2520 1720 {}
N 2520 1830 2520 1870 {}
N 2520 1930 2520 1950 {}
N 2520 1950 2520 1990 {}
N 2520 2050 2520 2080 {}
N 2520 2140 2520 2220 {}
N 2480 1900 2460 1900 {}
N 2460 1900 2460 1950 {}
N 2460 1950 2520 1950 {}
C {lab_pin.sym} 2480 1800 0 0 {name=l538 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2520 1800 0 1 {name=l539 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 1900 0 1 {name=l540 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 1850 0 1 {name=l541 sig_type=std_logic lab=m2rs}
C {lab_pin.sym} 2480 2020 0 0 {name=l542 sig_type=std_logic lab=nref}
C {lab_pin.sym} 2520 2020 0 1 {name=l543 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 2110 0 0 {name=l544 sig_type=std_logic lab=preset}
C {lab_pin.sym} 2520 2110 0 1 {name=l545 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 2065 0 1 {name=l546 sig_type=std_logic lab=ml2r}
C {sg13g2_pr/sg13_lv_pmos.sym} 2820 1900 0 0 {name=MPW w=1u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2520 1950 2840 1950 {}
N 2840 1950 2840 1930 {}
N 2840 1870 2840 1850 {}
C {lab_pin.sym} 2800 1900 0 0 {name=l547 sig_type=std_logic lab=preset_n}
C {lab_pin.sym} 2840 1900 0 1 {name=l548 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 1850 0 1 {name=l549 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2700 1950 0 0 {name=l550 sig_type=std_logic lab=v1p}
T {16/1 x8, copy of M2S, on in preset} 2595 1774 0 0 0.25 0.25 {}
T {64/1 x8, eight copies of M2} 2595 1874 0 0 0.25 0.25 {}
T {4/2 x8, eight copies of ML2} 2595 1994 0 0 0.25 0.25 {}
T {8/1 x8, on in preset} 2595 2084 0 0 0.25 0.25 {}
T {1/1 v1p to stage1} 2895 1874 0 0 0.25 0.25 {}
N 2600 400 3260 400 {}
N 3260 400 3520 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 2 1 {name=MCU w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 2 1 {name=MCI w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l561 sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 1000 0 1 {name=l562 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1000 0 0 {name=l563 sig_type=std_logic lab=cgu}
C {lab_pin.sym} 1420 1100 0 1 {name=l564 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1130 0 1 {name=l565 sig_type=std_logic lab=in}
N 1420 1030 1420 1050 {}
N 1420 1050 1420 1070 {}
C {lab_pin.sym} 1420 1050 0 1 {name=l566 sig_type=std_logic lab=cx}
T {4/1 x2, off unless out is above} 1470 960 0 0 0.25 0.25 {}
T {vref plus RU's drop} 1470 980 0 0 0.25 0.25 {}
T {4/1 x2 in series, off unless out} 1470 1080 0 0 0.25 0.25 {}
T {is above the replica level of in} 1470 1100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 2 1 {name=MIP w=4.2u l=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l567 sig_type=std_logic lab=ibc}
C {lab_pin.sym} 820 930 0 1 {name=l568 sig_type=std_logic lab=ri}
N 820 870 820 820 {}
N 820 900 820 870 {}
N 820 930 820 960 {}
N 820 960 820 1000 {}
C {sg13g2_pr/rppd.sym} 820 1030 0 0 {name=RI1 w=0.5u l=130u model=rppd body=vss spiceprefix=X b=9 m=1}
C {sg13g2_pr/rppd.sym} 820 1150 0 0 {name=RI2 w=0.5u l=96u model=rppd body=vss spiceprefix=X b=19 m=1}
N 820 1060 820 1090 {}
N 820 1090 820 1120 {}
N 820 1180 820 1320 {}
C {lab_pin.sym} 820 1090 0 0 {name=l569 sig_type=std_logic lab=gt}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1090 0 0 {name=MRN w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 1090 920 1090 {}
N 960 1060 960 960 {}
N 820 960 960 960 {}
N 960 1090 960 1120 {}
N 960 1120 960 1320 {}
T {2x ibc} 850 874 0 0 0.25 0.25 {}
T {0.67 MOhm:} 740 1004 0 0 0.25 0.25 {}
T {ri = 1.68 gt} 740 1024 0 0 0.25 0.25 {}
T {0.99 MOhm,} 740 1164 0 0 0.25 0.25 {}
T {about 0.4 uA} 740 1184 0 0 0.25 0.25 {}
T {0.3/0.3 at M1's length and} 985 1094 0 0 0.25 0.25 {}
T {a third of its density: gt} 985 1114 0 0 0.25 0.25 {}
T {sits 50 to 70 mV below in} 985 1134 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 2 0 {name=MIR w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1000 0 0 {name=l570 sig_type=std_logic lab=vdd}
N 960 960 1060 960 {}
N 1060 960 1060 970 {}
N 1060 1030 1080 1030 {}
N 1080 1030 1100 1030 {}
N 1100 1030 1100 1000 {}
N 1080 1030 1080 1200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1230 0 0 {name=MIS w=0.5u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1230 0 0 {name=l571 sig_type=std_logic lab=nref}
N 1080 1230 1080 1260 {}
N 1080 1260 1080 1320 {}
T {replica of MCI} 1110 970 0 0 0.25 0.25 {}
T {0.5/4, 0.1 uA} 1105 1224 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1220 1030 0 0 {name=CCI model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1220 1060 0 1 {name=l572 sig_type=std_logic lab=vss}
T {0.6 pF} 1245 1044 0 0 0.25 0.25 {}
N 1100 1000 1220 1000 {}
N 1220 1000 1300 1000 {}
N 1300 1000 1300 1100 {}
N 1300 1100 1380 1100 {}
C {lab_pin.sym} 1300 1100 0 0 {name=l573 sig_type=std_logic lab=cgi}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 0 2 1 {name=MSR w=8u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3600 0 0 0 {name=l580 sig_type=std_logic lab=vint}
C {lab_pin.sym} 3640 0 0 1 {name=l581 sig_type=std_logic lab=vdd}
N 3640 -30 3640 -80 {}
N 3640 30 3640 170 {}
C {lab_pin.sym} 3640 130 0 1 {name=l582 sig_type=std_logic lab=s}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 200 0 0 {name=MSB0 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 290 0 0 {name=MSB1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3600 200 0 0 {name=l583 sig_type=std_logic lab=nref}
C {lab_pin.sym} 3600 290 0 0 {name=l584 sig_type=std_logic lab=nref}
C {lab_pin.sym} 3640 200 0 1 {name=l585 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3640 290 0 1 {name=l586 sig_type=std_logic lab=vss}
N 3640 230 3640 260 {}
N 3640 320 3640 460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 2 0 {name=MSD w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l587 sig_type=std_logic lab=vdd}
N 3880 -30 3880 -80 {}
N 3880 30 3880 100 {}
N 3640 100 3960 100 {}
N 3960 0 3960 100 {}
N 3920 0 4120 0 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4140 0 2 1 {name=MSM w=0.5u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4160 0 0 1 {name=l588 sig_type=std_logic lab=vdd}
N 4160 -30 4160 -80 {}
N 4160 30 4160 300 {}
C {lab_pin.sym} 4160 130 0 1 {name=l589 sig_type=std_logic lab=e}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 330 0 1 {name=MSE w=0.3u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4160 330 0 0 {name=l590 sig_type=std_logic lab=vss}
N 4160 360 4160 460 {}
N 4160 280 4220 280 {}
N 4220 280 4220 330 {}
N 4200 330 4360 330 {}
C {sg13g2_pr/cap_cmim.sym} 4260 400 0 0 {name=CS model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 4260 330 4260 370 {}
N 4260 430 4260 460 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4380 330 0 0 {name=MSO w=0.3u l=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4400 330 0 1 {name=l591 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4400 300 0 1 {name=l592 sig_type=std_logic lab=in}
N 4400 360 4400 460 {}
T {8/1 x4, sixteen times MOA, short} 3715 -26 0 0 0.25 0.25 {}
T {for a quarter of the load on vint} 3715 -6 0 0 0.25 0.25 {}
T {0.15/10 x2 in series, 17 nA} 3715 234 0 0 0.25 0.25 {}
T {0.5/2 diode, takes the part} 3895 124 0 0 0.25 0.25 {}
T {of MSB that MSR leaves} 3895 144 0 0 0.25 0.25 {}
T {0.5/2 into e} 4235 -26 0 0 0.25 0.25 {}
T {0.3/20 diode} 4045 350 0 0 0.25 0.25 {}
T {1 pF} 4285 384 0 0 0.25 0.25 {}
T {0.3/20 sink into in, 0.8 nA} 4455 314 0 0 0.25 0.25 {}
T {off at fast 85 C} 4455 334 0 0 0.25 0.25 {}

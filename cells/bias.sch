v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 350 20 290 {}
N 20 230 20 170 {}
N -20 380 -40 380 {}
N -20 260 -40 260 {}
N -20 140 -40 140 {}
N -40 380 -40 -440 {}
N 20 380 30 380 {}
N 20 260 30 260 {}
N 20 140 30 140 {}
N 30 140 30 620 {}
N 20 470 20 410 {}
N -300 440 20 440 {}
N -80 440 -80 500 {}
N -80 500 -20 500 {}
N 20 530 20 620 {}
N 20 500 30 500 {}
N 20 110 20 70 {}
N 20 70 360 70 {}
N 360 70 360 500 {}
N 360 500 380 500 {}
N 420 -330 420 -440 {}
N 420 -300 410 -300 {}
N 410 -300 410 -350 {}
N 410 -350 420 -350 {}
N 420 530 420 620 {}
N 420 500 430 500 {}
N 430 500 430 550 {}
N 430 550 420 550 {}
N 420 -270 420 470 {}
N 420 -210 480 -210 {}
N 480 -210 480 -300 {}
N 480 -300 460 -300 {}
N 740 -30 740 30 {}
N 740 90 740 150 {}
N 700 -60 680 -60 {}
N 700 60 680 60 {}
N 700 180 680 180 {}
N 680 -60 680 620 {}
N 740 -60 750 -60 {}
N 740 60 750 60 {}
N 740 180 750 180 {}
N 420 -120 740 -120 {}
N 740 -120 740 -90 {}
N 940 30 940 90 {}
N 940 150 940 210 {}
N 900 0 880 0 {}
N 900 120 880 120 {}
N 900 240 880 240 {}
N 880 240 880 -440 {}
N 750 180 750 -440 {}
N 940 0 950 0 {}
N 940 120 950 120 {}
N 940 240 950 240 {}
N 950 0 950 620 {}
N 940 -30 940 -60 {}
N 940 -60 1000 -60 {}
N 740 210 740 310 {}
N 740 310 940 310 {}
N 940 310 940 270 {}
N 1240 -330 1240 -440 {}
N 1240 -300 1250 -300 {}
N 1250 -300 1250 -350 {}
N 1250 -350 1240 -350 {}
N 1200 -300 1160 -300 {}
N 1240 -270 1240 -200 {}
N 1240 -140 1240 170 {}
N 1240 140 1300 140 {}
N 1300 140 1300 200 {}
N 1300 200 1280 200 {}
N 1240 230 1240 260 {}
N 1240 260 1320 260 {}
N 1320 260 1320 370 {}
N 1320 430 1320 620 {}
N 1240 200 1230 200 {}
N 1230 200 1230 620 {}
N 1580 40 1580 -20 {}
N 1580 -80 1580 -140 {}
N 1540 70 1520 70 {}
N 1540 -50 1520 -50 {}
N 1540 -170 1520 -170 {}
N 1520 70 1520 -440 {}
N 1580 70 1590 70 {}
N 1580 -50 1590 -50 {}
N 1580 -170 1590 -170 {}
N 1590 -170 1590 620 {}
N 1240 100 1580 100 {}
N 1580 -200 1580 -230 {}
N 1580 -230 1640 -230 {}
N 1880 -330 1880 -440 {}
N 1880 -300 1890 -300 {}
N 1890 -300 1890 -350 {}
N 1890 -350 1880 -350 {}
N 1840 -300 1800 -300 {}
N 1880 -270 1880 170 {}
N 1880 140 1940 140 {}
N 1940 140 1940 200 {}
N 1940 200 1920 200 {}
N 1880 230 1880 260 {}
N 1880 260 1960 260 {}
N 1960 260 1960 370 {}
N 1960 430 1960 620 {}
N 1880 200 1870 200 {}
N 1870 200 1870 620 {}
N 2300 -140 2300 -80 {}
N 2300 -20 2300 40 {}
N 2260 -170 2240 -170 {}
N 2260 -50 2240 -50 {}
N 2260 70 2240 70 {}
N 2240 -170 2240 620 {}
N 2300 -170 2310 -170 {}
N 2300 -50 2310 -50 {}
N 2300 70 2310 70 {}
N 2310 70 2310 -440 {}
N 1880 -200 2300 -200 {}
N 2300 100 2300 130 {}
N 2300 130 2360 130 {}
N 2620 40 2620 -20 {}
N 2620 -80 2620 -140 {}
N 2660 70 2680 70 {}
N 2660 -50 2680 -50 {}
N 2660 -170 2680 -170 {}
N 2680 70 2680 -440 {}
N 2620 70 2610 70 {}
N 2620 -50 2610 -50 {}
N 2620 -170 2610 -170 {}
N 2610 -170 2610 620 {}
N 2620 -200 2620 -230 {}
N 2620 -230 2560 -230 {}
N 3080 -330 3080 -440 {}
N 3080 -300 3070 -300 {}
N 3070 -300 3070 -350 {}
N 3070 -350 3080 -350 {}
N 3080 530 3080 620 {}
N 3080 500 3090 500 {}
N 3090 500 3090 550 {}
N 3090 550 3080 550 {}
N 3080 320 3090 320 {}
N 3090 320 3090 500 {}
N 3080 350 3080 470 {}
N 3080 -270 3080 290 {}
N 3080 -220 3140 -220 {}
N 3140 -220 3140 -300 {}
N 3140 -300 3120 -300 {}
N 3080 100 2620 100 {}
N 3040 500 3000 500 {}
N 3040 320 3000 320 {}
N 3500 -330 3500 -440 {}
N 3500 -300 3510 -300 {}
N 3510 -300 3510 -350 {}
N 3510 -350 3500 -350 {}
N 3500 -110 3510 -110 {}
N 3510 -110 3510 -300 {}
N 3460 -300 3420 -300 {}
N 3500 -270 3500 -140 {}
N 3140 -220 3420 -220 {}
N 3420 -220 3420 -110 {}
N 3420 -110 3460 -110 {}
N 3500 -80 3500 370 {}
N 3500 430 3500 620 {}
N 3980 350 3980 470 {}
N 3980 530 3980 620 {}
N 3980 500 3970 500 {}
N 3970 500 3970 550 {}
N 3970 550 3980 550 {}
N 3980 320 3970 320 {}
N 3970 320 3970 500 {}
N 4200 350 4200 470 {}
N 4200 530 4200 620 {}
N 4200 500 4210 500 {}
N 4210 500 4210 550 {}
N 4210 550 4200 550 {}
N 4200 320 4210 320 {}
N 4210 320 4210 500 {}
N 4020 320 4160 320 {}
N 4020 500 4160 500 {}
N 3980 290 3980 200 {}
N 3980 200 4600 200 {}
N 4200 290 4200 250 {}
N 4200 250 4600 250 {}
N 3500 100 4600 100 {}
N -300 -440 3500 -440 {}
N -300 620 4200 620 {}
C {ipin.sym} -300 440 0 0 {name=p1 lab=iref}
C {opin.sym} 4600 -250 0 0 {name=p2 lab=vbp}
C {opin.sym} 4600 -200 0 0 {name=p3 lab=vcp}
C {opin.sym} 4600 -150 0 0 {name=p4 lab=vcn}
C {opin.sym} 4600 -100 0 0 {name=p5 lab=vbn}
C {opin.sym} 4600 -50 0 0 {name=p6 lab=vbc}
C {opin.sym} 4600 100 0 0 {name=p7 lab=vref}
C {iopin.sym} 4600 200 0 0 {name=p8 lab=ibc}
C {iopin.sym} 4600 250 0 0 {name=p9 lab=irst}
C {iopin.sym} -300 -440 0 1 {name=p10 lab=vdd}
C {iopin.sym} -300 620 0 1 {name=p11 lab=vss}
C {lab_wire.sym} 20 320 0 0 {name=l1 sig_type=std_logic lab=fn1}
C {lab_wire.sym} 20 200 0 0 {name=l2 sig_type=std_logic lab=fn2}
C {lab_wire.sym} 150 70 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=pd}
C {lab_wire.sym} 740 0 0 0 {name=l5 sig_type=std_logic lab=fp1}
C {lab_wire.sym} 740 120 0 0 {name=l6 sig_type=std_logic lab=fp2}
C {lab_wire.sym} 940 60 0 0 {name=l7 sig_type=std_logic lab=fpn1}
C {lab_wire.sym} 940 180 0 0 {name=l8 sig_type=std_logic lab=fpn2}
C {lab_pin.sym} 1000 -60 0 1 {name=l9 sig_type=std_logic lab=pd}
C {lab_wire.sym} 840 310 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1160 -300 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1240 -235 0 1 {name=l12 sig_type=std_logic lab=vbcd}
C {lab_wire.sym} 1240 -60 0 1 {name=l36 sig_type=std_logic lab=sink_replica}
C {lab_wire.sym} 1280 260 0 0 {name=l13 sig_type=std_logic lab=cbb}
C {lab_wire.sym} 1580 10 0 0 {name=l14 sig_type=std_logic lab=bc1}
C {lab_wire.sym} 1580 -110 0 0 {name=l15 sig_type=std_logic lab=bc2}
C {lab_pin.sym} 1640 -230 0 1 {name=l16 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1800 -300 0 0 {name=l17 sig_type=std_logic lab=pd}
C {lab_wire.sym} 1880 -140 0 1 {name=l18 sig_type=std_logic lab=cnd}
C {lab_wire.sym} 1920 260 0 0 {name=l19 sig_type=std_logic lab=cnb}
C {lab_wire.sym} 2300 -110 0 0 {name=l20 sig_type=std_logic lab=cn1}
C {lab_wire.sym} 2300 10 0 0 {name=l21 sig_type=std_logic lab=cn2}
C {lab_pin.sym} 2360 130 0 1 {name=l22 sig_type=std_logic lab=vcn}
C {lab_wire.sym} 2620 10 0 1 {name=l23 sig_type=std_logic lab=cp1}
C {lab_wire.sym} 2620 -110 0 1 {name=l24 sig_type=std_logic lab=cp2}
C {lab_pin.sym} 2560 -230 0 0 {name=l25 sig_type=std_logic lab=vcp}
C {lab_wire.sym} 3080 410 0 0 {name=l26 sig_type=std_logic lab=n2}
C {lab_wire.sym} 3080 180 0 1 {name=l27 sig_type=std_logic lab=cpd}
C {lab_pin.sym} 3000 500 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3000 320 0 0 {name=l29 sig_type=std_logic lab=vbcd}
C {lab_pin.sym} 3420 -300 0 0 {name=l30 sig_type=std_logic lab=pd}
C {lab_wire.sym} 3500 -205 0 0 {name=l31 sig_type=std_logic lab=vr1}
C {lab_wire.sym} 3980 410 0 1 {name=l32 sig_type=std_logic lab=n4}
C {lab_wire.sym} 4200 410 0 0 {name=l33 sig_type=std_logic lab=n6}
C {lab_wire.sym} 4090 320 0 0 {name=l34 sig_type=std_logic lab=vbcd}
C {lab_wire.sym} 4090 500 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN0 w=5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MFN1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MFN2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MFN3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -300 0 0 {name=MP5 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 200 0 1 {name=MN5 w=1.2u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1320 400 0 0 {name=R5 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1 value=4.3k}
C {sg13g2_pr/rppd.sym} 1240 -170 0 0 {name=R6 w=0.5u l=6u model=rppd body=vss spiceprefix=X b=0 m=1 value=3.3k}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 70 0 0 {name=MFBC1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -50 0 0 {name=MFBC2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -170 0 0 {name=MFBC3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN1 w=25u l=1u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -300 0 1 {name=MP0 w=20u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -60 0 0 {name=MFP1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 60 0 0 {name=MFP2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 180 0 0 {name=MFP3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 320 0 0 {name=MN2C w=5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3060 500 0 0 {name=MN2 w=5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 1 {name=MP2 w=0.57u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 70 0 1 {name=MFCP1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -50 0 1 {name=MFCP2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -170 0 1 {name=MFCP3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -300 0 0 {name=MP3 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 200 0 1 {name=MN3 w=0.8u l=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1960 400 0 0 {name=R2 w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1 value=25.8k}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -170 0 0 {name=MFCN1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -50 0 0 {name=MFCN2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 70 0 0 {name=MFCN3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -300 0 0 {name=MP4 w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -110 0 0 {name=MP4C w=5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3500 400 0 0 {name=R3 w=0.5u l=52.7u model=rppd body=vss spiceprefix=X b=0 m=1 value=27.2k}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 320 0 1 {name=MN4C w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 500 0 1 {name=MN4 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 320 0 0 {name=MN6C w=0.5u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 500 0 0 {name=MN6 w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MFPN1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 120 0 0 {name=MFPN2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 240 0 0 {name=MFPN3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference} -200 -550 0 0 0.45 0.45 {}
T {PMOS reference} 340 -550 0 0 0.45 0.45 {}
T {vbp filter} 660 -550 0 0 0.45 0.45 {}
T {vbc replica} 1160 -550 0 0 0.45 0.45 {}
T {vbc filter} 1500 -550 0 0 0.45 0.45 {}
T {vcn replica} 1800 -550 0 0 0.45 0.45 {}
T {vcn filter} 2220 -550 0 0 0.45 0.45 {}
T {vcp filter} 2520 -550 0 0 0.45 0.45 {}
T {vcp replica} 3000 -550 0 0 0.45 0.45 {}
T {vref} 3420 -550 0 0 0.45 0.45 {}
T {ibc and irst sinks} 3900 -550 0 0 0.45 0.45 {}
T {5/1 reference unit, 10 uA
plain diode, so the bias
has one state} 130 540 0 0 0.25 0.25 {}
T {three pseudo-resistors
about 10 MOhm, with 5 pF
in the core, corner
near 3 kHz} 130 150 0 0 0.25 0.25 {}
T {20/0.5, 4 fingers of the
fold unit, 12.5 uA each} 500 -370 0 0 0.25 0.25 {}
T {25/1 in 5 fingers, 50 uA
for the PMOS reference, no
cascode, because vbc
comes from pd} 440 330 0 0 0.25 0.25 {}
T {three pseudo-resistors
about 10 MOhm, with 10 pF
in the core, corner
near 1.5 kHz} 690 340 0 0 0.25 0.25 {}
T {NMOS stack beside the PMOS
one, gates on vdd. The PMOS
stack alone was in weak
inversion at slow_cold, and
M4 gate leakage lifted vbp
25 mV above pd.} 690 450 0 0 0.25 0.25 {}
T {5/0.5, 12.5 uA into
the vbc replica} 1350 -330 0 0 0.25 0.25 {}
T {47 mV, so vbc sits
below the mirror
cascode gate vbcd} 1360 -195 0 0 0.25 0.25 {}
T {1.2/0.3 replica
of M5C} 1320 165 0 0 0.25 0.25 {}
T {with MN5 sets s5
at 0.16 to 0.19 V} 1440 440 0 0 0.25 0.25 {}
T {three pseudo-
resistors filter vbc} 1680 -260 0 0 0.25 0.25 {}
T {5/0.5, 12.5 uA into
the vcn replica} 1990 -330 0 0 0.25 0.25 {}
T {0.8/0.15 M3 replica
at its current density} 1960 165 0 0 0.25 0.25 {}
T {sets the M1 drain at
0.31 to 0.39 V} 2080 440 0 0 0.25 0.25 {}
T {three pseudo-
resistors filter vcn} 2280 170 0 0 0.25 0.25 {}
T {three pseudo-
resistors filter vcp} 2700 -150 0 0 0.25 0.25 {}
T {0.57/0.5 diode at 12 times
the density of M2, so M4
keeps 70 to 100 mV over
Vdsat at every corner} 3160 -370 0 0 0.25 0.25 {}
T {5/0.3 cascode
10 uA for vcp} 3190 290 0 0 0.25 0.25 {}
T {5/1, one unit} 3190 490 0 0 0.25 0.25 {}
T {5/0.5, vref current
12.5 uA} 3610 -330 0 0 0.25 0.25 {}
T {5/0.5 cascode, vref
follows rppd only} 3610 -140 0 0 0.25 0.25 {}
T {vref 0.35 V at typ
0.33 to 0.37 V
over corners} 3610 450 0 0 0.25 0.25 {}
T {0.5/0.3
ibc 1 uA sink} 3760 300 0 0 0.25 0.25 {}
T {0.5/1, one tenth
of a unit} 3760 480 0 0 0.25 0.25 {}
T {0.5/0.3
irst sink} 4310 290 0 0 0.25 0.25 {}
T {0.15/1, one thirty-
third of a unit, 0.3 uA} 4310 480 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 -110 1030 -110 {}
N -260 460 960 460 {}
N -20 -30 -20 -110 {}
N -20 0 -30 0 {}
N -30 0 -30 -50 {}
N -30 -50 -20 -50 {}
N 670 -30 670 -110 {}
N 670 0 680 0 {}
N 680 0 680 -50 {}
N 680 -50 670 -50 {}
N 320 -30 320 -110 {}
N 320 0 330 0 {}
N 330 0 330 -50 {}
N 330 -50 320 -50 {}
N -20 30 -20 70 {}
N -260 70 -20 70 {}
N -20 70 40 70 {}
N 40 70 40 0 {}
N 20 0 280 0 {}
N 630 0 590 0 {}
N 320 30 320 260 {}
N 320 230 380 230 {}
N 380 230 380 290 {}
N 360 290 630 290 {}
N 320 320 320 460 {}
N 320 290 310 290 {}
N 310 290 310 340 {}
N 310 340 320 340 {}
N 670 30 670 110 {}
N 670 90 610 90 {}
N 610 90 610 140 {}
N 610 140 630 140 {}
N 670 170 670 260 {}
N 670 215 590 215 {}
N 670 320 670 460 {}
N 670 290 680 290 {}
N 680 290 680 340 {}
N 680 340 670 340 {}
N 670 140 680 140 {}
N 680 140 680 290 {}
N 670 65 1020 65 {}
N 1020 125 1020 185 {}
N 1020 245 1020 305 {}
N 1020 365 1020 395 {}
N 1020 395 1260 395 {}
N 980 95 960 95 {}
N 1020 95 1030 95 {}
N 980 215 960 215 {}
N 1020 215 1030 215 {}
N 980 335 960 335 {}
N 1020 335 1030 335 {}
N 960 95 960 460 {}
N 1030 335 1030 -110 {}
C {iopin.sym} -260 70 0 1 {name=p1 lab=irst}
C {ipin.sym} -260 215 0 0 {name=p2 lab=vref}
C {opin.sym} 1260 395 0 0 {name=p3 lab=vgr}
C {iopin.sym} -260 -110 0 1 {name=p4 lab=vdd}
C {iopin.sym} -260 460 0 1 {name=p5 lab=vss}
C {lab_pin.sym} 590 0 0 0 {name=l1 sig_type=std_logic lab=irst}
C {lab_wire.sym} 320 90 0 1 {name=l2 sig_type=std_logic lab=sd}
C {lab_wire.sym} 670 50 0 1 {name=l3 sig_type=std_logic lab=gd}
C {lab_pin.sym} 590 215 0 0 {name=l4 sig_type=std_logic lab=vref}
C {lab_wire.sym} 1020 155 0 0 {name=l5 sig_type=std_logic lab=g1}
C {lab_wire.sym} 1020 275 0 0 {name=l6 sig_type=std_logic lab=g2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=MP0 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 0 0 0 {name=MP1 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 140 0 0 {name=MREP w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 290 0 1 {name=MS0 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 290 0 0 {name=MS1 w=1u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 95 0 0 {name=MFG1 w=0.15u l=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 215 0 0 {name=MFG2 w=0.15u l=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 335 0 0 {name=MFG3 w=0.15u l=6.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {irst mirror} 240 -200 0 0 0.45 0.45 {}
T {replica unit} 420 110 0 0 0.45 0.45 {}
T {sink mirror} 420 330 0 0 0.45 0.45 {}
T {vgr filter} 940 -200 0 0 0.45 0.45 {}
T {1/4 takes irst
long for matching} 60 70 0 0 0.25 0.25 {}
T {1/4 feeds the
sink mirror} 420 -20 0 0 0.25 0.25 {}
T {1/4 feeds the
replica} 770 -20 0 0 0.25 0.25 {}
T {0.15/10 replica of
one reset unit,
source at vref} 770 120 0 0 0.25 0.25 {}
T {1/4 takes irst back
out of vref} 770 270 0 0 0.25 0.25 {}
T {1/4 sink mirror
input} 160 340 0 0 0.25 0.25 {}
T {0.15/6.6 PMOS pseudo-resistors,
fully on near vdd} 1120 75 0 0 0.25 0.25 {}
T {no capacitor on vgr, so the
chain gates float at high
frequency and the chain
shows no excess distributed
RC noise; 6.6 um, so vgr
recovers from a pulse's
kick within 8 us} 1120 195 0 0 0.25 0.25 {}

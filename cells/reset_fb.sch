v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 30 -20 90 {}
N -20 150 -20 210 {}
N -20 270 -20 330 {}
N 360 30 360 90 {}
N 360 150 360 210 {}
N 360 270 360 330 {}
N 740 30 740 90 {}
N 740 150 740 210 {}
N -260 -30 -20 -30 {}
N -20 390 -20 420 {}
N -20 420 90 420 {}
N 250 -60 360 -60 {}
N 360 -60 360 -30 {}
N 360 390 360 420 {}
N 360 420 470 420 {}
N 630 -60 740 -60 {}
N 740 -60 740 -30 {}
N 740 270 740 300 {}
N 740 300 1000 300 {}
N 20 0 40 0 {}
N 20 120 40 120 {}
N 20 240 40 240 {}
N 20 360 40 360 {}
N 40 360 40 -120 {}
N 400 0 420 0 {}
N 400 120 420 120 {}
N 400 240 420 240 {}
N 400 360 420 360 {}
N 420 360 420 -120 {}
N 780 0 800 0 {}
N 780 120 800 120 {}
N 780 240 800 240 {}
N 800 240 800 -120 {}
N -260 -120 800 -120 {}
N -20 0 -30 0 {}
N -20 120 -30 120 {}
N -20 240 -30 240 {}
N -20 360 -30 360 {}
N -30 0 -30 480 {}
N 360 0 350 0 {}
N 360 120 350 120 {}
N 360 240 350 240 {}
N 360 360 350 360 {}
N 350 0 350 480 {}
N 740 0 730 0 {}
N 740 120 730 120 {}
N 740 240 730 240 {}
N 730 0 730 480 {}
N -260 480 730 480 {}
C {iopin.sym} -260 -30 0 1 {name=p1 lab=in}
C {iopin.sym} 1000 300 0 0 {name=p2 lab=out}
C {ipin.sym} -260 -120 0 0 {name=p3 lab=vgr}
C {iopin.sym} -260 480 0 1 {name=p4 lab=vss}
C {lab_wire.sym} -20 60 0 1 {name=l1 sig_type=std_logic lab=n1}
C {lab_wire.sym} -20 180 0 1 {name=l2 sig_type=std_logic lab=n2}
C {lab_wire.sym} -20 300 0 1 {name=l3 sig_type=std_logic lab=n3}
C {lab_wire.sym} 360 60 0 1 {name=l4 sig_type=std_logic lab=n5}
C {lab_wire.sym} 360 180 0 1 {name=l5 sig_type=std_logic lab=n6}
C {lab_wire.sym} 360 300 0 1 {name=l6 sig_type=std_logic lab=n7}
C {lab_wire.sym} 740 60 0 1 {name=l7 sig_type=std_logic lab=n9}
C {lab_wire.sym} 740 180 0 1 {name=l8 sig_type=std_logic lab=n10}
C {lab_pin.sym} 90 420 0 1 {name=l9 sig_type=std_logic lab=n4}
C {lab_pin.sym} 250 -60 0 0 {name=l10 sig_type=std_logic lab=n4}
C {lab_pin.sym} 470 420 0 1 {name=l11 sig_type=std_logic lab=n8}
C {lab_pin.sym} 630 -60 0 0 {name=l12 sig_type=std_logic lab=n8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=MR1 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 1 {name=MR2 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 1 {name=MR3 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 1 {name=MR4 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 1 {name=MR5 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 120 0 1 {name=MR6 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 240 0 1 {name=MR7 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 0 1 {name=MR8 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 1 {name=MR9 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 120 0 1 {name=MR10 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 240 0 1 {name=MR11 w=0.15u l=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset chain, 11 triode units from in to out} -260 -260 0 0 0.5 0.5 {}
T {Rf 5.7 MOhm at typ, 9.0 MOhm at slow_hot, seen from out} -260 -210 0 0 0.3 0.3 {}
T {0.15/10 triode unit
about 0.8 MOhm} 80 -10 0 0 0.25 0.25 {}
T {L at 10 um, the end
of the model range} 80 110 0 0 0.25 0.25 {}

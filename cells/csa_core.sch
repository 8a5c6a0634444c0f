v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=in}
C {opin.sym} 1720 -200 0 0 {name=p2 lab=out}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=vbp}
C {ipin.sym} 0 -440 0 0 {name=p4 lab=vcp}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=vcn}
C {ipin.sym} 0 130 0 0 {name=p6 lab=vbn}
C {ipin.sym} 0 60 0 0 {name=p7 lab=vbc}
C {iopin.sym} 0 -520 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 240 0 1 {name=p9 lab=vss}
T {Folded cascode core} 0 -650 0 0 0.5 0.5 {}
T {Bias decoupling} 0 -570 0 0 0.3 0.3 {}
T {2 pF on the M2 gate} 20 -420 0 0 0.2 0.2 {}
T {10 pF as two MIMs, 5625 um2
at most each. With the bias
pseudo-resistors it keeps
reference noise out of M4.} 410 -470 0 0 0.2 0.2 {}
T {Fold source} 740 -470 0 0 0.3 0.3 {}
T {1.65 mA, wide for 0.24 V
across it at a 1.08 V supply} 880 -380 0 0 0.2 0.2 {}
T {Input and cascode} 740 -265 0 0 0.3 0.3 {}
T {holds d1 near 0.3 V and takes
the Miller effect off M1} 880 -200 0 0 0.2 0.2 {}
T {1.5 mA, gm 19 mS,
L 0.3 um against 1/f noise} 880 -20 0 0 0.2 0.2 {}
T {2 pF against
the Cgs of M3} 575 -80 0 0 0.2 0.2 {}
T {Sink bias decoupling} 120 15 0 0 0.3 0.3 {}
T {2 pF on the
sink cascode gate} 435 160 0 0 0.2 0.2 {}
T {5 pF, filters
reference noise} 200 165 0 0 0.2 0.2 {}
T {Output cascode} 1180 -360 0 0 0.3 0.3 {}
T {Output sink} 1340 -180 0 0 0.3 0.3 {}
T {dominant pole} 1560 -225 0 0 0.2 0.2 {}
T {150 uA, gm/Id 15
sets the fold pole} 1420 -280 0 0 0.2 0.2 {}
T {keeps out above 0.3 V} 1420 -110 0 0 0.2 0.2 {}
T {150 uA, 15 units
of the bias mirror} 1420 40 0 0 0.2 0.2 {}
T {Each MIM hides the kit's C= display (text_size_5), because it cannot read sizes with unit suffixes.
The note beside each MIM gives its value.} 0 280 0 0 0.2 0.2 {}
N 0 -520 100 -520 {}
N 100 -520 300 -520 {}
N 300 -520 780 -520 {}
N 780 -520 1330 -520 {}
N 0 240 100 240 {}
N 100 240 420 240 {}
N 420 240 560 240 {}
N 560 240 780 240 {}
N 780 240 790 240 {}
N 790 240 1320 240 {}
N 1320 240 1330 240 {}
N 0 -440 100 -440 {}
N 100 -440 100 -450 {}
N 100 -510 100 -520 {}
N 300 -380 300 -360 {}
N 300 -440 300 -520 {}
N 0 -360 300 -360 {}
N 300 -360 740 -360 {}
N 780 -360 780 -390 {}
N 780 -390 780 -520 {}
N 780 -330 780 -290 {}
N 780 -290 780 -210 {}
N 780 -150 780 -30 {}
N 0 -180 560 -180 {}
N 560 -180 740 -180 {}
N 0 0 740 0 {}
N 780 -180 790 -180 {}
N 790 -180 790 240 {}
N 780 0 780 30 {}
N 780 30 780 240 {}
N 560 -180 560 -150 {}
N 560 -90 560 240 {}
N 0 60 420 60 {}
N 420 60 420 90 {}
N 420 150 420 240 {}
N 0 130 100 130 {}
N 100 130 100 160 {}
N 100 220 100 240 {}
N 780 -290 1320 -290 {}
N 1320 -230 1320 -200 {}
N 1320 -200 1320 -120 {}
N 1320 -200 1720 -200 {}
N 1320 -60 1320 30 {}
N 1320 -260 1330 -260 {}
N 1330 -260 1330 -520 {}
N 1320 -90 1330 -90 {}
N 1330 -90 1330 240 {}
N 1320 60 1320 90 {}
N 1320 90 1320 240 {}
N 1280 -260 1220 -260 {}
N 1280 -90 1220 -90 {}
N 1280 60 1220 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=M1 w=200u l=0.3u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -180 0 0 {name=M3 w=100u l=0.15u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -360 0 0 {name=M4 w=700u l=0.5u ng=140 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -260 0 0 {name=M2 w=100u l=0.3u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -90 0 0 {name=M5C w=75u l=0.3u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 60 0 0 {name=M5 w=75u l=1u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 560 -120 0 0 {name=CDN model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 100 -480 2 1 {name=CDP model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 420 120 0 0 {name=CDC model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 300 -410 2 1 {name=CDB model=cap_cmim w=57.7u l=57.7u m=2 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 100 190 0 0 {name=CDS model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X text_size_5=0.01}
C {lab_wire.sym} 1000 -290 0 0 {name=l1 sig_type=std_logic lab=fc}
C {lab_wire.sym} 780 -90 0 0 {name=l2 sig_type=std_logic lab=d1}
C {lab_wire.sym} 1320 -10 0 0 {name=l3 sig_type=std_logic lab=s5}
C {lab_pin.sym} 1220 -260 0 0 {name=l4 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1220 -90 0 0 {name=l5 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 1220 60 0 0 {name=l6 sig_type=std_logic lab=vbn}

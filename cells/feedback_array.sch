v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback capacitor array} 0 -160 0 0 0.5 0.5 {}
T {Base Cf} 160 -50 0 0 0.3 0.3 {}
T {5.59 um each, one on each side of the
trim row. The trim centre sits one code
low, so the fast, hot, low-supply wcs
crossing trims at code 1, and Cf at
code 15 stays above 114 fF at bcs.} 160 200 0 0 0.2 0.2 {}
T {Each MIM hides the kit's C= display
(text_size_5), because it cannot read
sizes with unit suffixes.} 160 880 0 0 0.2 0.2 {}
T {Bit 0, two units in series} 740 -50 0 0 0.3 0.3 {}
T {Minimum size, as the
code is static while
events are measured
and the register
drives one gate per bit} 1050 70 0 0 0.2 0.2 {}
T {1.64 um, a little larger
than a unit, because mid0
carries about 2.4 fF to
ground. 2.01 fF drawn.} 890 395 0 0 0.2 0.2 {}
T {Minimum PMOS, drain and
source on mid0, gate and
well on vdd: its junction
holds mid0 at vdd with no
channel to shunt it at
85 C, and the transient
runs where the kit's
antenna diodes stall.} 530 480 0 0 0.2 0.2 {}
T {Bit 1, 1 unit} 1260 -50 0 0 0.3 0.3 {}
T {1.53 um units, about
4.0 fF drawn. Bit k has
2^(k-1) copies, each with
its own gate and clamp.} 1330 480 0 0 0.2 0.2 {}
T {L 0.4 um: no dead band
from 0.30 to 0.70 V at
slow_cold. 0.8/1.6 um
gives Ron C of 0.27 ns
there with the drawn
plate.} 1400 1070 0 0 0.2 0.2 {}
T {The clamp holds
an unused plate
at vss with full
gate drive. A short
channel keeps the
cell within the
3.6 um pitch.} 1220 1070 0 0 0.2 0.2 {}
T {Bit 2, 2 units} 1780 -50 0 0 0.3 0.3 {}
T {Bit 3, 4 units} 2820 -50 0 0 0.3 0.3 {}
T {10 fF step} 1065 865 0 0 0.2 0.2 {}
T {20 fF step} 1585 865 0 0 0.2 0.2 {}
T {40 fF step} 2105 865 0 0 0.2 0.2 {}
T {80 fF step} 3145 865 0 0 0.2 0.2 {}
T {Load steps on out} 4960 820 0 0 0.3 0.3 {}
T {One CL step per bit (10, 20, 40 and 80 fF).
Beta rises by about a quarter from code 0
to 15, so the bank holds the crossover and
the rise time near their code 0 values.
A short channel is enough for the load
switches, which sit on the vss side with
full gate drive.} 4960 860 0 0 0.2 0.2 {}
N 200 370 200 330 {}
N 200 430 200 760 {}
N 300 370 300 330 {}
N 300 430 300 760 {}
N 790 90 790 60 {}
N 790 60 790 0 {}
N 790 210 790 240 {}
N 790 240 790 270 {}
N 790 120 790 150 {}
N 790 150 790 180 {}
N 970 90 970 60 {}
N 970 60 970 0 {}
N 970 210 970 240 {}
N 970 240 970 270 {}
N 970 120 970 150 {}
N 970 150 970 180 {}
N 750 90 750 150 {}
N 750 150 750 210 {}
N 930 90 930 150 {}
N 930 150 930 210 {}
N 710 150 750 150 {}
N 790 150 930 150 {}
N 970 150 1030 150 {}
N 750 270 790 270 {}
N 790 270 970 270 {}
N 780 370 780 330 {}
N 780 430 780 470 {}
N 730 470 780 470 {}
N 780 470 870 470 {}
N 870 530 870 570 {}
N 780 570 870 570 {}
N 870 570 930 570 {}
N 930 570 1150 570 {}
N 780 570 780 620 {}
N 780 650 780 680 {}
N 780 680 780 700 {}
N 780 700 780 1040 {}
N 740 650 710 650 {}
N 930 570 930 620 {}
N 930 680 930 760 {}
N 970 650 1000 650 {}
N 930 650 920 650 {}
N 920 650 920 700 {}
N 920 700 780 700 {}
N 1150 570 1150 620 {}
N 1150 680 1150 760 {}
N 1110 650 1080 650 {}
N 1150 650 1160 650 {}
N 1160 650 1160 0 {}
N 1040 760 1040 800 {}
N 1040 860 1040 900 {}
N 1040 930 1040 960 {}
N 1040 960 1040 1040 {}
N 1000 930 960 930 {}
N 1310 90 1310 60 {}
N 1310 60 1310 0 {}
N 1310 210 1310 240 {}
N 1310 240 1310 270 {}
N 1310 120 1310 150 {}
N 1310 150 1310 180 {}
N 1490 90 1490 60 {}
N 1490 60 1490 0 {}
N 1490 210 1490 240 {}
N 1490 240 1490 270 {}
N 1490 120 1490 150 {}
N 1490 150 1490 180 {}
N 1270 90 1270 150 {}
N 1270 150 1270 210 {}
N 1450 90 1450 150 {}
N 1450 150 1450 210 {}
N 1230 150 1270 150 {}
N 1310 150 1450 150 {}
N 1490 150 1550 150 {}
N 1270 270 1310 270 {}
N 1310 270 1490 270 {}
N 1560 760 1560 800 {}
N 1560 860 1560 900 {}
N 1560 930 1560 960 {}
N 1560 960 1560 1040 {}
N 1520 930 1480 930 {}
N 1300 370 1300 330 {}
N 1300 430 1300 570 {}
N 1300 570 1450 570 {}
N 1450 570 1670 570 {}
N 1300 570 1300 620 {}
N 1300 650 1300 680 {}
N 1300 680 1300 700 {}
N 1300 700 1300 1040 {}
N 1260 650 1230 650 {}
N 1450 570 1450 620 {}
N 1450 680 1450 760 {}
N 1490 650 1520 650 {}
N 1450 650 1440 650 {}
N 1440 650 1440 700 {}
N 1440 700 1300 700 {}
N 1670 570 1670 620 {}
N 1670 680 1670 760 {}
N 1630 650 1600 650 {}
N 1670 650 1680 650 {}
N 1680 650 1680 0 {}
N 1830 90 1830 60 {}
N 1830 60 1830 0 {}
N 1830 210 1830 240 {}
N 1830 240 1830 270 {}
N 1830 120 1830 150 {}
N 1830 150 1830 180 {}
N 2010 90 2010 60 {}
N 2010 60 2010 0 {}
N 2010 210 2010 240 {}
N 2010 240 2010 270 {}
N 2010 120 2010 150 {}
N 2010 150 2010 180 {}
N 1790 90 1790 150 {}
N 1790 150 1790 210 {}
N 1970 90 1970 150 {}
N 1970 150 1970 210 {}
N 1750 150 1790 150 {}
N 1830 150 1970 150 {}
N 2010 150 2070 150 {}
N 1790 270 1830 270 {}
N 1830 270 2010 270 {}
N 2080 760 2080 800 {}
N 2080 860 2080 900 {}
N 2080 930 2080 960 {}
N 2080 960 2080 1040 {}
N 2040 930 2000 930 {}
N 1820 370 1820 330 {}
N 1820 430 1820 570 {}
N 1820 570 1970 570 {}
N 1970 570 2190 570 {}
N 1820 570 1820 620 {}
N 1820 650 1820 680 {}
N 1820 680 1820 700 {}
N 1820 700 1820 1040 {}
N 1780 650 1750 650 {}
N 1970 570 1970 620 {}
N 1970 680 1970 760 {}
N 2010 650 2040 650 {}
N 1970 650 1960 650 {}
N 1960 650 1960 700 {}
N 1960 700 1820 700 {}
N 2190 570 2190 620 {}
N 2190 680 2190 760 {}
N 2150 650 2120 650 {}
N 2190 650 2200 650 {}
N 2200 650 2200 0 {}
N 2340 370 2340 330 {}
N 2340 430 2340 570 {}
N 2340 570 2490 570 {}
N 2490 570 2710 570 {}
N 2340 570 2340 620 {}
N 2340 650 2340 680 {}
N 2340 680 2340 700 {}
N 2340 700 2340 1040 {}
N 2300 650 2270 650 {}
N 2490 570 2490 620 {}
N 2490 680 2490 760 {}
N 2530 650 2560 650 {}
N 2490 650 2480 650 {}
N 2480 650 2480 700 {}
N 2480 700 2340 700 {}
N 2710 570 2710 620 {}
N 2710 680 2710 760 {}
N 2670 650 2640 650 {}
N 2710 650 2720 650 {}
N 2720 650 2720 0 {}
N 2870 90 2870 60 {}
N 2870 60 2870 0 {}
N 2870 210 2870 240 {}
N 2870 240 2870 270 {}
N 2870 120 2870 150 {}
N 2870 150 2870 180 {}
N 3050 90 3050 60 {}
N 3050 60 3050 0 {}
N 3050 210 3050 240 {}
N 3050 240 3050 270 {}
N 3050 120 3050 150 {}
N 3050 150 3050 180 {}
N 2830 90 2830 150 {}
N 2830 150 2830 210 {}
N 3010 90 3010 150 {}
N 3010 150 3010 210 {}
N 2790 150 2830 150 {}
N 2870 150 3010 150 {}
N 3050 150 3110 150 {}
N 2830 270 2870 270 {}
N 2870 270 3050 270 {}
N 3120 760 3120 800 {}
N 3120 860 3120 900 {}
N 3120 930 3120 960 {}
N 3120 960 3120 1040 {}
N 3080 930 3040 930 {}
N 2860 370 2860 330 {}
N 2860 430 2860 570 {}
N 2860 570 3010 570 {}
N 3010 570 3230 570 {}
N 2860 570 2860 620 {}
N 2860 650 2860 680 {}
N 2860 680 2860 700 {}
N 2860 700 2860 1040 {}
N 2820 650 2790 650 {}
N 3010 570 3010 620 {}
N 3010 680 3010 760 {}
N 3050 650 3080 650 {}
N 3010 650 3000 650 {}
N 3000 650 3000 700 {}
N 3000 700 2860 700 {}
N 3230 570 3230 620 {}
N 3230 680 3230 760 {}
N 3190 650 3160 650 {}
N 3230 650 3240 650 {}
N 3240 650 3240 0 {}
N 3380 370 3380 330 {}
N 3380 430 3380 570 {}
N 3380 570 3530 570 {}
N 3530 570 3750 570 {}
N 3380 570 3380 620 {}
N 3380 650 3380 680 {}
N 3380 680 3380 700 {}
N 3380 700 3380 1040 {}
N 3340 650 3310 650 {}
N 3530 570 3530 620 {}
N 3530 680 3530 760 {}
N 3570 650 3600 650 {}
N 3530 650 3520 650 {}
N 3520 650 3520 700 {}
N 3520 700 3380 700 {}
N 3750 570 3750 620 {}
N 3750 680 3750 760 {}
N 3710 650 3680 650 {}
N 3750 650 3760 650 {}
N 3760 650 3760 0 {}
N 3900 370 3900 330 {}
N 3900 430 3900 570 {}
N 3900 570 4050 570 {}
N 4050 570 4270 570 {}
N 3900 570 3900 620 {}
N 3900 650 3900 680 {}
N 3900 680 3900 700 {}
N 3900 700 3900 1040 {}
N 3860 650 3830 650 {}
N 4050 570 4050 620 {}
N 4050 680 4050 760 {}
N 4090 650 4120 650 {}
N 4050 650 4040 650 {}
N 4040 650 4040 700 {}
N 4040 700 3900 700 {}
N 4270 570 4270 620 {}
N 4270 680 4270 760 {}
N 4230 650 4200 650 {}
N 4270 650 4280 650 {}
N 4280 650 4280 0 {}
N 4420 370 4420 330 {}
N 4420 430 4420 570 {}
N 4420 570 4570 570 {}
N 4570 570 4790 570 {}
N 4420 570 4420 620 {}
N 4420 650 4420 680 {}
N 4420 680 4420 700 {}
N 4420 700 4420 1040 {}
N 4380 650 4350 650 {}
N 4570 570 4570 620 {}
N 4570 680 4570 760 {}
N 4610 650 4640 650 {}
N 4570 650 4560 650 {}
N 4560 650 4560 700 {}
N 4560 700 4420 700 {}
N 4790 570 4790 620 {}
N 4790 680 4790 760 {}
N 4750 650 4720 650 {}
N 4790 650 4800 650 {}
N 4800 650 4800 0 {}
N 0 330 200 330 {}
N 200 330 300 330 {}
N 300 330 780 330 {}
N 780 330 1300 330 {}
N 1300 330 1820 330 {}
N 1820 330 2340 330 {}
N 2340 330 2860 330 {}
N 2860 330 3380 330 {}
N 3380 330 3900 330 {}
N 3900 330 4420 330 {}
N 200 760 300 760 {}
N 300 760 930 760 {}
N 930 760 1040 760 {}
N 1040 760 1150 760 {}
N 1150 760 1450 760 {}
N 1450 760 1560 760 {}
N 1560 760 1670 760 {}
N 1670 760 1970 760 {}
N 1970 760 2080 760 {}
N 2080 760 2190 760 {}
N 2190 760 2490 760 {}
N 2490 760 2710 760 {}
N 2710 760 3010 760 {}
N 3010 760 3120 760 {}
N 3120 760 3230 760 {}
N 3230 760 3530 760 {}
N 3530 760 3750 760 {}
N 3750 760 4050 760 {}
N 4050 760 4270 760 {}
N 4270 760 4570 760 {}
N 4570 760 4790 760 {}
N 4790 760 5140 760 {}
N 0 1040 780 1040 {}
N 780 1040 1040 1040 {}
N 1040 1040 1300 1040 {}
N 1300 1040 1560 1040 {}
N 1560 1040 1820 1040 {}
N 1820 1040 2080 1040 {}
N 2080 1040 2340 1040 {}
N 2340 1040 2860 1040 {}
N 2860 1040 3120 1040 {}
N 3120 1040 3380 1040 {}
N 3380 1040 3900 1040 {}
N 3900 1040 4420 1040 {}
N 0 0 730 0 {}
N 730 0 790 0 {}
N 790 0 970 0 {}
N 970 0 1160 0 {}
N 1160 0 1310 0 {}
N 1310 0 1490 0 {}
N 1490 0 1680 0 {}
N 1680 0 1830 0 {}
N 1830 0 2010 0 {}
N 2010 0 2200 0 {}
N 2200 0 2720 0 {}
N 2720 0 2870 0 {}
N 2870 0 3050 0 {}
N 3050 0 3240 0 {}
N 3240 0 3760 0 {}
N 3760 0 4280 0 {}
N 4280 0 4800 0 {}
C {iopin.sym} 0 330 0 1 {name=p1 lab=in}
C {iopin.sym} 5140 760 0 0 {name=p2 lab=out}
C {ipin.sym} 0 110 0 0 {name=p3 lab=code0}
C {ipin.sym} 0 150 0 0 {name=p4 lab=code1}
C {ipin.sym} 0 190 0 0 {name=p5 lab=code2}
C {ipin.sym} 0 230 0 0 {name=p6 lab=code3}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 1040 0 1 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CB0 model=cap_cmim w=5.59u l=5.59u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CB1 model=cap_cmim w=5.59u l=5.59u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_pmos.sym} 770 90 0 0 {name=MPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 210 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 90 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 210 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 150 0 0 {name=l1 sig_type=std_logic lab=code0}
C {lab_wire.sym} 860 150 0 0 {name=l2 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1030 150 0 1 {name=l3 sig_type=std_logic lab=on0}
C {lab_pin.sym} 750 270 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=CT0_0 model=cap_cmim w=1.64u l=1.64u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 870 500 2 0 {name=CT0_1 model=cap_cmim w=1.64u l=1.64u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_pmos.sym} 710 440 0 0 {name=MD0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 410 0 1 {name=l900 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 690 440 0 0 {name=l901 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 730 440 0 1 {name=l902 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 825 470 0 0 {name=l5 sig_type=std_logic lab=mid0}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 650 0 0 {name=MC0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 650 2 0 {name=MTN0 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 650 2 1 {name=MTP0 l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 710 650 0 0 {name=l6 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1000 650 0 1 {name=l7 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1080 650 0 0 {name=l8 sig_type=std_logic lab=off0}
C {sg13g2_pr/cap_cmim.sym} 1040 830 0 0 {name=CL0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 930 0 0 {name=ML0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 930 0 0 {name=l9 sig_type=std_logic lab=on0}
C {lab_wire.sym} 1040 880 0 0 {name=l10 sig_type=std_logic lab=load0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1290 90 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1290 210 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1470 90 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 210 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 150 0 0 {name=l11 sig_type=std_logic lab=code1}
C {lab_wire.sym} 1380 150 0 0 {name=l12 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1550 150 0 1 {name=l13 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1270 270 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1560 830 0 0 {name=CL1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 930 0 0 {name=ML1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 930 0 0 {name=l15 sig_type=std_logic lab=on1}
C {lab_wire.sym} 1560 880 0 0 {name=l16 sig_type=std_logic lab=load1}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=CT1_0 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 650 0 0 {name=MC1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 650 2 0 {name=MTN1 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 650 2 1 {name=MTP1 l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1230 650 0 0 {name=l17 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1520 650 0 1 {name=l18 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1600 650 0 0 {name=l19 sig_type=std_logic lab=off1}
C {lab_wire.sym} 1375 570 0 0 {name=l20 sig_type=std_logic lab=plate1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1810 90 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 210 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1990 90 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 210 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1750 150 0 0 {name=l21 sig_type=std_logic lab=code2}
C {lab_wire.sym} 1900 150 0 0 {name=l22 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2070 150 0 1 {name=l23 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1790 270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2080 830 0 0 {name=CL2 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 930 0 0 {name=ML2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 930 0 0 {name=l25 sig_type=std_logic lab=on2}
C {lab_wire.sym} 2080 880 0 0 {name=l26 sig_type=std_logic lab=load2}
C {sg13g2_pr/cap_cmim.sym} 1820 400 0 0 {name=CT2_0 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 650 0 0 {name=MC2_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1990 650 2 0 {name=MTN2_0 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2170 650 2 1 {name=MTP2_0 l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1750 650 0 0 {name=l27 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2040 650 0 1 {name=l28 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2120 650 0 0 {name=l29 sig_type=std_logic lab=off2}
C {lab_wire.sym} 1895 570 0 0 {name=l30 sig_type=std_logic lab=plate2_0}
C {sg13g2_pr/cap_cmim.sym} 2340 400 0 0 {name=CT2_1 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 650 0 0 {name=MC2_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2510 650 2 0 {name=MTN2_1 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2690 650 2 1 {name=MTP2_1 l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 650 0 0 {name=l31 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2560 650 0 1 {name=l32 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2640 650 0 0 {name=l33 sig_type=std_logic lab=off2}
C {lab_wire.sym} 2415 570 0 0 {name=l34 sig_type=std_logic lab=plate2_1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 90 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 210 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3030 90 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 210 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2790 150 0 0 {name=l35 sig_type=std_logic lab=code3}
C {lab_wire.sym} 2940 150 0 0 {name=l36 sig_type=std_logic lab=off3}
C {lab_pin.sym} 3110 150 0 1 {name=l37 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2830 270 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3120 830 0 0 {name=CL3 model=cap_cmim w=7.25u l=7.25u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 930 0 0 {name=ML3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 930 0 0 {name=l39 sig_type=std_logic lab=on3}
C {lab_wire.sym} 3120 880 0 0 {name=l40 sig_type=std_logic lab=load3}
C {sg13g2_pr/cap_cmim.sym} 2860 400 0 0 {name=CT3_0 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 650 0 0 {name=MC3_0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3030 650 2 0 {name=MTN3_0 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3210 650 2 1 {name=MTP3_0 l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2790 650 0 0 {name=l41 sig_type=std_logic lab=off3}
C {lab_pin.sym} 3080 650 0 1 {name=l42 sig_type=std_logic lab=on3}
C {lab_pin.sym} 3160 650 0 0 {name=l43 sig_type=std_logic lab=off3}
C {lab_wire.sym} 2935 570 0 0 {name=l44 sig_type=std_logic lab=plate3_0}
C {sg13g2_pr/cap_cmim.sym} 3380 400 0 0 {name=CT3_1 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 650 0 0 {name=MC3_1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 650 2 0 {name=MTN3_1 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3730 650 2 1 {name=MTP3_1 l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3310 650 0 0 {name=l45 sig_type=std_logic lab=off3}
C {lab_pin.sym} 3600 650 0 1 {name=l46 sig_type=std_logic lab=on3}
C {lab_pin.sym} 3680 650 0 0 {name=l47 sig_type=std_logic lab=off3}
C {lab_wire.sym} 3455 570 0 0 {name=l48 sig_type=std_logic lab=plate3_1}
C {sg13g2_pr/cap_cmim.sym} 3900 400 0 0 {name=CT3_2 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 650 0 0 {name=MC3_2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4070 650 2 0 {name=MTN3_2 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4250 650 2 1 {name=MTP3_2 l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3830 650 0 0 {name=l49 sig_type=std_logic lab=off3}
C {lab_pin.sym} 4120 650 0 1 {name=l50 sig_type=std_logic lab=on3}
C {lab_pin.sym} 4200 650 0 0 {name=l51 sig_type=std_logic lab=off3}
C {lab_wire.sym} 3975 570 0 0 {name=l52 sig_type=std_logic lab=plate3_2}
C {sg13g2_pr/cap_cmim.sym} 4420 400 0 0 {name=CT3_3 model=cap_cmim w=1.53u l=1.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 650 0 0 {name=MC3_3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4590 650 2 0 {name=MTN3_3 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4770 650 2 1 {name=MTP3_3 l=0.4u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4350 650 0 0 {name=l53 sig_type=std_logic lab=off3}
C {lab_pin.sym} 4640 650 0 1 {name=l54 sig_type=std_logic lab=on3}
C {lab_pin.sym} 4720 650 0 0 {name=l55 sig_type=std_logic lab=off3}
C {lab_wire.sym} 4495 570 0 0 {name=l56 sig_type=std_logic lab=plate3_3}
C {lab_wire.sym} 945 570 0 0 {name=l57 sig_type=std_logic lab=plate0}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 330 0 1 {name=p1 lab=in}
C {iopin.sym} 4220 660 0 0 {name=p2 lab=out}
C {ipin.sym} 0 110 0 0 {name=p3 lab=code0}
C {ipin.sym} 0 150 0 0 {name=p4 lab=code1}
C {ipin.sym} 0 190 0 0 {name=p5 lab=code2}
C {ipin.sym} 0 230 0 0 {name=p6 lab=code3}
C {iopin.sym} 0 0 0 1 {name=p7 lab=vdd}
C {iopin.sym} 0 940 0 1 {name=p8 lab=vss}
T {Feedback capacitor array} 0 -160 0 0 0.5 0.5 {}
T {Base Cf} 160 -50 0 0 0.3 0.3 {}
T {23.7 fF each, two on each side of the trim array.
CB4 is a trim unit in the slot opposite bit 0,
which completes its common centroid.
96.9 fF in all keeps the code 0 to 1 step at 1.98%
at slow_cold, where the finite-gain loss is smallest,
and puts 8.0 mV/fC near code 6 at typ. A larger trim
centre gives steps of 2% or more.} 160 200 0 0 0.2 0.2 {}
T {Each MIM hides the kit's C= display (text_size_5),
because it cannot read sizes with unit suffixes.
The notes give the values.} 160 720 0 0 0.2 0.2 {}
T {Bit 0, 1 unit} 740 -50 0 0 0.3 0.3 {}
T {Minimum size, as the
code is static while
events are measured
and the register
drives one gate per bit} 1130 70 0 0 0.2 0.2 {}
T {The switches use L of 0.5 um, which gives
the lowest Ron per gate area at slow_cold
and no dead band from 0.30 to 0.70 V.
One 0.5/1.0 um finger pair per unit keeps
Ron Ctrim near 0.08 ns there. The PMOS is
twice as wide, because it carries the top
of the range.} 800 700 0 0 0.2 0.2 {}
T {10 fF step} 1165 765 0 0 0.2 0.2 {}
T {Bit 1, 2 units} 1450 -50 0 0 0.3 0.3 {}
T {The clamp holds an
unused plate at vss.
With full gate drive
it can stay small.} 1510 700 0 0 0.2 0.2 {}
T {20 fF step} 1875 765 0 0 0.2 0.2 {}
T {Bit 2, 4 units} 2160 -50 0 0 0.3 0.3 {}
T {40 fF step} 2585 765 0 0 0.2 0.2 {}
T {Bit 3, 8 units} 2870 -50 0 0 0.3 0.3 {}
T {2.14 fF units of 1.14 x 1.145 um, the
smallest MIM the rules allow (1.3 um2).
Bit k has 2^k separate instances. The
top plate (c0) is on in, which stays on
TopMetal1 above the plates.} 3040 490 0 0 0.2 0.2 {}
T {80 fF step} 3595 765 0 0 0.2 0.2 {}
T {Load steps on out} 3860 690 0 0 0.3 0.3 {}
T {One CL step per bit (10, 20, 40 and 80 fF).
Beta rises 33% from code 0 to 15, so the bank
adds about a third of the output load at code 15
(the on switches add 56 fF more) and holds the
crossover and the rise time near their code 0
values. No fixed part is needed, because the
phase margin is near 90 degrees.
A short channel is enough for the switches,
which sit on the vss side with full gate drive.
One 0.5 um finger per 10 to 13 fF keeps Ron CL
under 0.03 ns. The top plates (c0) are on out
and share one TopMetal1 strap with a single
way down to the out wiring.} 3860 730 0 0 0.2 0.2 {}
N 200 370 200 330 {}
N 200 430 200 660 {}
N 300 370 300 330 {}
N 300 430 300 660 {}
N 400 370 400 330 {}
N 400 430 400 660 {}
N 500 370 500 330 {}
N 500 430 500 660 {}
N 600 370 600 330 {}
N 600 430 600 660 {}
N 840 90 840 60 {}
N 840 60 840 0 {}
N 840 210 840 240 {}
N 840 240 840 270 {}
N 840 120 840 150 {}
N 840 150 840 180 {}
N 800 90 800 150 {}
N 800 150 800 210 {}
N 1020 90 1020 60 {}
N 1020 60 1020 0 {}
N 1020 210 1020 240 {}
N 1020 240 1020 270 {}
N 1020 120 1020 150 {}
N 1020 150 1020 180 {}
N 980 90 980 150 {}
N 980 150 980 210 {}
N 760 150 800 150 {}
N 840 150 980 150 {}
N 1020 150 1080 150 {}
N 800 270 840 270 {}
N 840 270 1020 270 {}
N 780 370 780 330 {}
N 780 430 780 470 {}
N 780 470 1030 470 {}
N 1030 470 1270 470 {}
N 780 470 780 520 {}
N 780 550 780 580 {}
N 780 580 780 620 {}
N 780 620 780 940 {}
N 740 550 710 550 {}
N 1030 470 1030 520 {}
N 1270 470 1270 520 {}
N 1030 580 1030 660 {}
N 1270 580 1270 660 {}
N 1070 550 1100 550 {}
N 1230 550 1200 550 {}
N 1030 550 1020 550 {}
N 1020 550 1020 620 {}
N 1020 620 780 620 {}
N 1270 550 1280 550 {}
N 1280 550 1280 0 {}
N 1150 660 1150 700 {}
N 1150 760 1150 800 {}
N 1150 830 1150 860 {}
N 1150 860 1150 940 {}
N 1110 830 1070 830 {}
N 1550 90 1550 60 {}
N 1550 60 1550 0 {}
N 1550 210 1550 240 {}
N 1550 240 1550 270 {}
N 1550 120 1550 150 {}
N 1550 150 1550 180 {}
N 1510 90 1510 150 {}
N 1510 150 1510 210 {}
N 1730 90 1730 60 {}
N 1730 60 1730 0 {}
N 1730 210 1730 240 {}
N 1730 240 1730 270 {}
N 1730 120 1730 150 {}
N 1730 150 1730 180 {}
N 1690 90 1690 150 {}
N 1690 150 1690 210 {}
N 1470 150 1510 150 {}
N 1550 150 1690 150 {}
N 1730 150 1790 150 {}
N 1510 270 1550 270 {}
N 1550 270 1730 270 {}
N 1490 370 1490 330 {}
N 1490 430 1490 470 {}
N 1590 370 1590 330 {}
N 1590 430 1590 470 {}
N 1490 470 1590 470 {}
N 1590 470 1740 470 {}
N 1740 470 1980 470 {}
N 1490 470 1490 520 {}
N 1490 550 1490 580 {}
N 1490 580 1490 620 {}
N 1490 620 1490 940 {}
N 1450 550 1420 550 {}
N 1740 470 1740 520 {}
N 1980 470 1980 520 {}
N 1740 580 1740 660 {}
N 1980 580 1980 660 {}
N 1780 550 1810 550 {}
N 1940 550 1910 550 {}
N 1740 550 1730 550 {}
N 1730 550 1730 620 {}
N 1730 620 1490 620 {}
N 1980 550 1990 550 {}
N 1990 550 1990 0 {}
N 1860 660 1860 700 {}
N 1860 760 1860 800 {}
N 1860 830 1860 860 {}
N 1860 860 1860 940 {}
N 1820 830 1780 830 {}
N 2260 90 2260 60 {}
N 2260 60 2260 0 {}
N 2260 210 2260 240 {}
N 2260 240 2260 270 {}
N 2260 120 2260 150 {}
N 2260 150 2260 180 {}
N 2220 90 2220 150 {}
N 2220 150 2220 210 {}
N 2440 90 2440 60 {}
N 2440 60 2440 0 {}
N 2440 210 2440 240 {}
N 2440 240 2440 270 {}
N 2440 120 2440 150 {}
N 2440 150 2440 180 {}
N 2400 90 2400 150 {}
N 2400 150 2400 210 {}
N 2180 150 2220 150 {}
N 2260 150 2400 150 {}
N 2440 150 2500 150 {}
N 2220 270 2260 270 {}
N 2260 270 2440 270 {}
N 2200 370 2200 330 {}
N 2200 430 2200 470 {}
N 2300 370 2300 330 {}
N 2300 430 2300 470 {}
N 2400 370 2400 330 {}
N 2400 430 2400 470 {}
N 2500 370 2500 330 {}
N 2500 430 2500 470 {}
N 2200 470 2300 470 {}
N 2300 470 2400 470 {}
N 2400 470 2450 470 {}
N 2450 470 2500 470 {}
N 2500 470 2690 470 {}
N 2200 470 2200 520 {}
N 2200 550 2200 580 {}
N 2200 580 2200 620 {}
N 2200 620 2200 940 {}
N 2160 550 2130 550 {}
N 2450 470 2450 520 {}
N 2690 470 2690 520 {}
N 2450 580 2450 660 {}
N 2690 580 2690 660 {}
N 2490 550 2520 550 {}
N 2650 550 2620 550 {}
N 2450 550 2440 550 {}
N 2440 550 2440 620 {}
N 2440 620 2200 620 {}
N 2690 550 2700 550 {}
N 2700 550 2700 0 {}
N 2570 660 2570 700 {}
N 2570 760 2570 800 {}
N 2570 830 2570 860 {}
N 2570 860 2570 940 {}
N 2530 830 2490 830 {}
N 2970 90 2970 60 {}
N 2970 60 2970 0 {}
N 2970 210 2970 240 {}
N 2970 240 2970 270 {}
N 2970 120 2970 150 {}
N 2970 150 2970 180 {}
N 2930 90 2930 150 {}
N 2930 150 2930 210 {}
N 3150 90 3150 60 {}
N 3150 60 3150 0 {}
N 3150 210 3150 240 {}
N 3150 240 3150 270 {}
N 3150 120 3150 150 {}
N 3150 150 3150 180 {}
N 3110 90 3110 150 {}
N 3110 150 3110 210 {}
N 2890 150 2930 150 {}
N 2970 150 3110 150 {}
N 3150 150 3210 150 {}
N 2930 270 2970 270 {}
N 2970 270 3150 270 {}
N 2910 370 2910 330 {}
N 2910 430 2910 470 {}
N 3010 370 3010 330 {}
N 3010 430 3010 470 {}
N 3110 370 3110 330 {}
N 3110 430 3110 470 {}
N 3210 370 3210 330 {}
N 3210 430 3210 470 {}
N 3310 370 3310 330 {}
N 3310 430 3310 470 {}
N 3410 370 3410 330 {}
N 3410 430 3410 470 {}
N 3510 370 3510 330 {}
N 3510 430 3510 470 {}
N 3610 370 3610 330 {}
N 3610 430 3610 470 {}
N 2910 470 3010 470 {}
N 3010 470 3110 470 {}
N 3110 470 3210 470 {}
N 3210 470 3310 470 {}
N 3310 470 3410 470 {}
N 3410 470 3460 470 {}
N 3460 470 3510 470 {}
N 3510 470 3610 470 {}
N 3610 470 3700 470 {}
N 2910 470 2910 520 {}
N 2910 550 2910 580 {}
N 2910 580 2910 620 {}
N 2910 620 2910 940 {}
N 2870 550 2840 550 {}
N 3460 470 3460 520 {}
N 3700 470 3700 520 {}
N 3460 580 3460 660 {}
N 3700 580 3700 660 {}
N 3500 550 3530 550 {}
N 3660 550 3630 550 {}
N 3460 550 3450 550 {}
N 3450 550 3450 620 {}
N 3450 620 2910 620 {}
N 3700 550 3710 550 {}
N 3710 550 3710 0 {}
N 3580 660 3580 700 {}
N 3580 760 3580 800 {}
N 3580 830 3580 860 {}
N 3580 860 3580 940 {}
N 3540 830 3500 830 {}
N 0 0 840 0 {}
N 840 0 1020 0 {}
N 1020 0 1280 0 {}
N 1280 0 1550 0 {}
N 1550 0 1730 0 {}
N 1730 0 1990 0 {}
N 1990 0 2260 0 {}
N 2260 0 2440 0 {}
N 2440 0 2700 0 {}
N 2700 0 2970 0 {}
N 2970 0 3150 0 {}
N 3150 0 3710 0 {}
N 0 940 780 940 {}
N 780 940 1150 940 {}
N 1150 940 1490 940 {}
N 1490 940 1860 940 {}
N 1860 940 2200 940 {}
N 2200 940 2570 940 {}
N 2570 940 2910 940 {}
N 2910 940 3580 940 {}
N 0 330 200 330 {}
N 200 330 300 330 {}
N 300 330 400 330 {}
N 400 330 500 330 {}
N 500 330 600 330 {}
N 600 330 780 330 {}
N 780 330 1490 330 {}
N 1490 330 1590 330 {}
N 1590 330 2200 330 {}
N 2200 330 2300 330 {}
N 2300 330 2400 330 {}
N 2400 330 2500 330 {}
N 2500 330 2910 330 {}
N 2910 330 3010 330 {}
N 3010 330 3110 330 {}
N 3110 330 3210 330 {}
N 3210 330 3310 330 {}
N 3310 330 3410 330 {}
N 3410 330 3510 330 {}
N 3510 330 3610 330 {}
N 200 660 300 660 {}
N 300 660 400 660 {}
N 400 660 500 660 {}
N 500 660 600 660 {}
N 600 660 1030 660 {}
N 1030 660 1150 660 {}
N 1150 660 1270 660 {}
N 1270 660 1740 660 {}
N 1740 660 1860 660 {}
N 1860 660 1980 660 {}
N 1980 660 2450 660 {}
N 2450 660 2570 660 {}
N 2570 660 2690 660 {}
N 2690 660 3460 660 {}
N 3460 660 3580 660 {}
N 3580 660 3700 660 {}
N 3700 660 4220 660 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 90 0 0 {name=MPA0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 210 0 0 {name=MNA0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 90 0 0 {name=MPB0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 210 0 0 {name=MNB0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1530 90 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 210 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 90 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 210 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 90 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 210 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 90 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 210 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 90 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 210 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3130 90 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3130 210 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CB0 model=cap_cmim w=3.92u l=3.92u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CB1 model=cap_cmim w=3.92u l=3.92u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CB2 model=cap_cmim w=3.92u l=3.92u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=CB3 model=cap_cmim w=3.92u l=3.92u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CB4 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 550 2 0 {name=MTN0 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 550 2 1 {name=MTP0 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 550 0 0 {name=MC0 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 400 0 0 {name=CT0_0 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 550 2 0 {name=MTN1 w=1u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 550 2 1 {name=MTP1 w=2u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1470 550 0 0 {name=MC1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1490 400 0 0 {name=CT1_0 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 1590 400 0 0 {name=CT1_1 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 2470 550 2 0 {name=MTN2 w=2u l=0.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2670 550 2 1 {name=MTP2 w=4u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 550 0 0 {name=MC2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 400 0 0 {name=CT2_0 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 2300 400 0 0 {name=CT2_1 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CT2_2 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 2500 400 0 0 {name=CT2_3 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 550 2 0 {name=MTN3 w=4u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 550 2 1 {name=MTP3 w=8u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2890 550 0 0 {name=MC3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2910 400 0 0 {name=CT3_0 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 3010 400 0 0 {name=CT3_1 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 3110 400 0 0 {name=CT3_2 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 3210 400 0 0 {name=CT3_3 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 3310 400 0 0 {name=CT3_4 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 3410 400 0 0 {name=CT3_5 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 3510 400 0 0 {name=CT3_6 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 3610 400 0 0 {name=CT3_7 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/cap_cmim.sym} 1150 730 0 0 {name=CL0 model=cap_cmim w=2.53u l=2.53u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 830 0 0 {name=ML0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1860 730 0 0 {name=CL1 model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 830 0 0 {name=ML1 l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2570 730 0 0 {name=CL2 model=cap_cmim w=5.11u l=5.11u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 830 0 0 {name=ML2 l=0.13u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3580 730 0 0 {name=CL3 model=cap_cmim w=7.25u l=7.25u m=1 spiceprefix=X text_size_5=0.01}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 830 0 0 {name=ML3 l=0.13u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 150 0 0 {name=l1 sig_type=std_logic lab=code0}
C {lab_wire.sym} 910 150 0 0 {name=l2 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1080 150 0 1 {name=l3 sig_type=std_logic lab=on0}
C {lab_pin.sym} 800 270 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 830 470 0 0 {name=l5 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 710 550 0 0 {name=l6 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1100 550 0 1 {name=l7 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1200 550 0 0 {name=l8 sig_type=std_logic lab=off0}
C {lab_wire.sym} 1150 780 0 0 {name=l9 sig_type=std_logic lab=load0}
C {lab_pin.sym} 1070 830 0 0 {name=l10 sig_type=std_logic lab=on0}
C {lab_pin.sym} 1470 150 0 0 {name=l11 sig_type=std_logic lab=code1}
C {lab_wire.sym} 1620 150 0 0 {name=l12 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1790 150 0 1 {name=l13 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1510 270 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1540 470 0 0 {name=l15 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 1420 550 0 0 {name=l16 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1810 550 0 1 {name=l17 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1910 550 0 0 {name=l18 sig_type=std_logic lab=off1}
C {lab_wire.sym} 1860 780 0 0 {name=l19 sig_type=std_logic lab=load1}
C {lab_pin.sym} 1780 830 0 0 {name=l20 sig_type=std_logic lab=on1}
C {lab_pin.sym} 2180 150 0 0 {name=l21 sig_type=std_logic lab=code2}
C {lab_wire.sym} 2330 150 0 0 {name=l22 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2500 150 0 1 {name=l23 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2220 270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2250 470 0 0 {name=l25 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2130 550 0 0 {name=l26 sig_type=std_logic lab=off2}
C {lab_pin.sym} 2520 550 0 1 {name=l27 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2620 550 0 0 {name=l28 sig_type=std_logic lab=off2}
C {lab_wire.sym} 2570 780 0 0 {name=l29 sig_type=std_logic lab=load2}
C {lab_pin.sym} 2490 830 0 0 {name=l30 sig_type=std_logic lab=on2}
C {lab_pin.sym} 2890 150 0 0 {name=l31 sig_type=std_logic lab=code3}
C {lab_wire.sym} 3040 150 0 0 {name=l32 sig_type=std_logic lab=off3}
C {lab_pin.sym} 3210 150 0 1 {name=l33 sig_type=std_logic lab=on3}
C {lab_pin.sym} 2930 270 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2960 470 0 0 {name=l35 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 2840 550 0 0 {name=l36 sig_type=std_logic lab=off3}
C {lab_pin.sym} 3530 550 0 1 {name=l37 sig_type=std_logic lab=on3}
C {lab_pin.sym} 3630 550 0 0 {name=l38 sig_type=std_logic lab=off3}
C {lab_wire.sym} 3580 780 0 0 {name=l39 sig_type=std_logic lab=load3}
C {lab_pin.sym} 3500 830 0 0 {name=l40 sig_type=std_logic lab=on3}

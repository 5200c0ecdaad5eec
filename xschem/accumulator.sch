v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -120 0 0 {name=p0 lab=share_n}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=share_b}
C {ipin.sym} 0 -140 0 0 {name=p2 lab=reset_b}
C {ipin.sym} 0 -180 0 0 {name=p3 lab=reset_bn}
C {ipin.sym} 0 -260 0 0 {name=p4 lab=column}
C {ipin.sym} 0 -220 0 0 {name=p5 lab=column_n}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=column_b}
C {ipin.sym} 0 -240 0 0 {name=p7 lab=column_bn}
C {iopin.sym} 3240 -300 0 0 {name=p8 lab=dac1}
C {iopin.sym} 3240 -320 0 0 {name=p9 lab=dac2}
C {iopin.sym} 0 -160 0 0 {name=p10 lab=vcm}
C {iopin.sym} 3240 -340 0 0 {name=p11 lab=cl}
C {iopin.sym} 0 -380 0 0 {name=p12 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {share from c1, boosted gate, no dummy} 170 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {share from c1, p half} 370 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {share from c2, twice c1} 570 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {share from c2, p half} 770 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {reset, n alone as for the hold} 970 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half-width dummy on the antiphase boosted line} 1170 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {column, boosted gate, follows each search step within 0.05 LSB at ss_cold} 1370 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP6 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {column, p half} 1570 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {equal-area dummy on cl, antiphase boosted line} 1770 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP7 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {equal-area dummy on cl} 1970 66 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=XC1 model=cap_cmim w=3.04e-6 l=3.04e-6 m=1 spiceprefix=X}
T {cacc, three cw units} 2170 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=XC2 model=cap_cmim w=3.04e-6 l=3.04e-6 m=1 spiceprefix=X}
T {cacc} 2370 66 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2600 0 0 0 {name=XC3 model=cap_cmim w=3.04e-6 l=3.04e-6 m=1 spiceprefix=X}
T {cacc} 2570 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=XC4 model=cap_cmim w=2.15e-6 l=2.15e-6 m=1 spiceprefix=X}
T {trim for the dac nodes' switch load} 2770 66 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=XW1 model=cparasitic C=1.5f spiceprefix=X}
T {acc wire} 2970 50 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -280 0 0 {name=l_acc sig_type=std_logic lab=acc}
N 180 0 160 0 {}
N 160 0 160 -100 {}
N 220 -30 220 -280 {}
N 220 30 220 50 {}
N 220 50 260 50 {}
N 260 50 260 -300 {}
N 220 0 240 0 {}
N 240 0 240 160 {}
N 380 0 360 0 {}
N 360 0 360 -120 {}
N 420 -30 420 -280 {}
N 420 30 420 50 {}
N 420 50 460 50 {}
N 460 50 460 -300 {}
N 420 0 440 0 {}
N 440 0 440 -380 {}
N 580 0 560 0 {}
N 560 0 560 -100 {}
N 620 -30 620 -280 {}
N 620 30 620 50 {}
N 620 50 660 50 {}
N 660 50 660 -320 {}
N 620 0 640 0 {}
N 640 0 640 160 {}
N 780 0 760 0 {}
N 760 0 760 -120 {}
N 820 -30 820 -280 {}
N 820 30 820 50 {}
N 820 50 860 50 {}
N 860 50 860 -320 {}
N 820 0 840 0 {}
N 840 0 840 -380 {}
N 980 0 960 0 {}
N 960 0 960 -140 {}
N 1020 -30 1020 -280 {}
N 1020 30 1020 50 {}
N 1020 50 1060 50 {}
N 1060 50 1060 -160 {}
N 1020 0 1040 0 {}
N 1040 0 1040 160 {}
N 1180 0 1160 0 {}
N 1160 0 1160 -180 {}
N 1220 -30 1220 -280 {}
N 1220 30 1220 50 {}
N 1220 50 1260 50 {}
N 1260 50 1260 -280 {}
N 1220 0 1240 0 {}
N 1240 0 1240 160 {}
N 1380 0 1360 0 {}
N 1360 0 1360 -200 {}
N 1420 -30 1420 -340 {}
N 1420 30 1420 50 {}
N 1420 50 1460 50 {}
N 1460 50 1460 -280 {}
N 1420 0 1440 0 {}
N 1440 0 1440 160 {}
N 1580 0 1560 0 {}
N 1560 0 1560 -220 {}
N 1620 -30 1620 -340 {}
N 1620 30 1620 50 {}
N 1620 50 1660 50 {}
N 1660 50 1660 -280 {}
N 1620 0 1640 0 {}
N 1640 0 1640 -380 {}
N 1780 0 1760 0 {}
N 1760 0 1760 -240 {}
N 1820 -30 1820 -340 {}
N 1820 30 1820 50 {}
N 1820 50 1860 50 {}
N 1860 50 1860 -340 {}
N 1820 0 1840 0 {}
N 1840 0 1840 160 {}
N 1980 0 1960 0 {}
N 1960 0 1960 -260 {}
N 2020 -30 2020 -340 {}
N 2020 30 2020 50 {}
N 2020 50 2060 50 {}
N 2060 50 2060 -340 {}
N 2020 0 2040 0 {}
N 2040 0 2040 -380 {}
N 2200 -30 2200 -280 {}
N 2200 30 2200 160 {}
N 2400 -30 2400 -280 {}
N 2400 30 2400 160 {}
N 2600 -30 2600 -280 {}
N 2600 30 2600 160 {}
N 2800 -30 2800 -280 {}
N 2800 30 2800 160 {}
N 3000 -30 3000 -280 {}
N 3000 30 3000 160 {}
N 0 -100 560 -100 {}
N 0 -120 760 -120 {}
N 0 -140 960 -140 {}
N 0 -160 1060 -160 {}
N 0 -180 1160 -180 {}
N 0 -200 1360 -200 {}
N 0 -220 1560 -220 {}
N 0 -240 1760 -240 {}
N 0 -260 1960 -260 {}
N 220 -280 3000 -280 {}
N 260 -300 3240 -300 {}
N 660 -320 3240 -320 {}
N 1420 -340 3240 -340 {}
N 0 -380 2040 -380 {}
N 0 160 3000 160 {}
T {generated by xschem/draw/leaves.py} 0 -440 0 0 0.25 0.25 {}

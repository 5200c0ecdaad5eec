v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -300 0 0 {name=p0 lab=top}
C {ipin.sym} -300 -270 0 0 {name=p1 lab=dac5}
C {ipin.sym} -300 -240 0 0 {name=p2 lab=dac4}
C {ipin.sym} -300 -210 0 0 {name=p3 lab=dac3}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=dac2}
C {ipin.sym} -300 -150 0 0 {name=p5 lab=dac1}
C {ipin.sym} -300 -120 0 0 {name=p6 lab=dac0}
C {ipin.sym} -300 -90 0 0 {name=p7 lab=dummy}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=vrefp}
C {iopin.sym} -300 -30 0 0 {name=p9 lab=vrefn}
C {iopin.sym} -300 0 0 0 {name=p10 lab=vcm}
C {iopin.sym} -300 30 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP5 l=0.13u w=13.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=4.488p ad=4.488p ps=27.08u pd=27.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN5 l=0.13u w=6.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.244p ad=2.244p ps=13.88u pd=13.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N -20 0 -20 120 {}
N -60 60 -20 60 {lab=dac5}
C {lab_pin.sym} -60 60 0 0 {name=l1 sig_type=std_logic lab=dac5}
N 20 30 20 90 {lab=bottom5}
N 20 60 140 60 {lab=bottom5}
C {lab_pin.sym} 140 60 0 1 {name=l2 sig_type=std_logic lab=bottom5}
N 20 -30 20 -100 {}
N 20 150 20 220 {}
N 20 0 50 0 {}
C {lab_pin.sym} 50 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 20 120 50 120 {}
C {lab_pin.sym} 50 120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 30 0 0 {name=XC5[31:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
N 140 0 140 -160 {}
T {32 x cu} 160 10 0 0 0.2 0.2 {}
T {bit 5, 32 units and 0.19 pF of wiring: settles to 0.05 LSB in 1.9 ns at ss_cold, extracted} -40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP4 l=0.13u w=8.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.856p ad=2.856p ps=17.48u pd=17.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=MN4 l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.428p ad=1.428p ps=9.08u pd=9.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 380 0 380 120 {}
N 340 60 380 60 {lab=dac4}
C {lab_pin.sym} 340 60 0 0 {name=l5 sig_type=std_logic lab=dac4}
N 420 30 420 90 {lab=bottom4}
N 420 60 540 60 {lab=bottom4}
C {lab_pin.sym} 540 60 0 1 {name=l6 sig_type=std_logic lab=bottom4}
N 420 -30 420 -100 {}
N 420 150 420 220 {}
N 420 0 450 0 {}
C {lab_pin.sym} 450 0 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 420 120 450 120 {}
C {lab_pin.sym} 450 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 30 0 0 {name=XC4[15:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
N 540 0 540 -160 {}
T {16 x cu} 560 10 0 0 0.2 0.2 {}
T {bit 4, 16 units} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP3 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.632p ad=1.632p ps=10.28u pd=10.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 120 0 0 {name=MN3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 780 0 780 120 {}
N 740 60 780 60 {lab=dac3}
C {lab_pin.sym} 740 60 0 0 {name=l9 sig_type=std_logic lab=dac3}
N 820 30 820 90 {lab=bottom3}
N 820 60 940 60 {lab=bottom3}
C {lab_pin.sym} 940 60 0 1 {name=l10 sig_type=std_logic lab=bottom3}
N 820 -30 820 -100 {}
N 820 150 820 220 {}
N 820 0 850 0 {}
C {lab_pin.sym} 850 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 820 120 850 120 {}
C {lab_pin.sym} 850 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 30 0 0 {name=XC3[7:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
N 940 0 940 -160 {}
T {8 x cu} 960 10 0 0 0.2 0.2 {}
T {bit 3, 8 units} 760 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.816p ad=0.816p ps=5.48u pd=5.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 120 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1180 0 1180 120 {}
N 1140 60 1180 60 {lab=dac2}
C {lab_pin.sym} 1140 60 0 0 {name=l13 sig_type=std_logic lab=dac2}
N 1220 30 1220 90 {lab=bottom2}
N 1220 60 1340 60 {lab=bottom2}
C {lab_pin.sym} 1340 60 0 1 {name=l14 sig_type=std_logic lab=bottom2}
N 1220 -30 1220 -100 {}
N 1220 150 1220 220 {}
N 1220 0 1250 0 {}
C {lab_pin.sym} 1250 0 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1220 120 1250 120 {}
C {lab_pin.sym} 1250 120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1340 30 0 0 {name=XC2[3:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
N 1340 0 1340 -160 {}
T {4 x cu} 1360 10 0 0 0.2 0.2 {}
T {bits 3 to 0 sized alike, about 60 fF of load per um of nmos with the extracted wiring} 1160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1580 0 1580 120 {}
N 1540 60 1580 60 {lab=dac1}
C {lab_pin.sym} 1540 60 0 0 {name=l17 sig_type=std_logic lab=dac1}
N 1620 30 1620 90 {lab=bottom1}
N 1620 60 1740 60 {lab=bottom1}
C {lab_pin.sym} 1740 60 0 1 {name=l18 sig_type=std_logic lab=bottom1}
N 1620 -30 1620 -100 {}
N 1620 150 1620 220 {}
N 1620 0 1650 0 {}
C {lab_pin.sym} 1650 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 1620 120 1650 120 {}
C {lab_pin.sym} 1650 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1740 30 0 0 {name=XC1[1:0] model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
N 1740 0 1740 -160 {}
T {2 x cu} 1760 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 120 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 1980 0 1980 120 {}
N 1940 60 1980 60 {lab=dac0}
C {lab_pin.sym} 1940 60 0 0 {name=l21 sig_type=std_logic lab=dac0}
N 2020 30 2020 90 {lab=bottom0}
N 2020 60 2140 60 {lab=bottom0}
C {lab_pin.sym} 2140 60 0 1 {name=l22 sig_type=std_logic lab=bottom0}
N 2020 -30 2020 -100 {}
N 2020 150 2020 220 {}
N 2020 0 2050 0 {}
C {lab_pin.sym} 2050 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 2020 120 2050 120 {}
C {lab_pin.sym} 2050 120 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2140 30 0 0 {name=XC0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
N 2140 0 2140 -160 {}
T {1 x cu} 2160 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPh1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MNh1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2380 0 2380 120 {}
N 2340 60 2380 60 {lab=dummy_n}
C {lab_pin.sym} 2340 60 0 0 {name=l25 sig_type=std_logic lab=dummy_n}
N 2420 30 2420 90 {lab=bottom_half}
N 2420 60 2540 60 {lab=bottom_half}
C {lab_pin.sym} 2540 60 0 1 {name=l26 sig_type=std_logic lab=bottom_half}
N 2420 -30 2420 -100 {}
N 2420 150 2420 180 {}
C {lab_pin.sym} 2420 180 0 1 {name=l27 sig_type=std_logic lab=vcm}
N 2420 0 2450 0 {}
C {lab_pin.sym} 2450 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
N 2420 120 2450 120 {}
C {lab_pin.sym} 2450 120 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2540 30 0 0 {name=XCh model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
N 2540 0 2540 -160 {}
T {half-LSB unit} 2560 10 0 0 0.2 0.2 {}
T {half-LSB unit: vcm before the search, vrefp in it, which rounds the code} 2360 260 0 0 0.2 0.2 {}
N 20 -100 2420 -100 {lab=vrefp}
C {lab_pin.sym} 20 -100 0 0 {name=l30 sig_type=std_logic lab=vrefp}
N 20 220 2020 220 {lab=vrefn}
C {lab_pin.sym} 20 220 0 0 {name=l31 sig_type=std_logic lab=vrefn}
N 140 -160 2700 -160 {lab=top}
C {lab_pin.sym} 2700 -160 0 1 {name=l32 sig_type=std_logic lab=top}
T {cu 2.0 x 2.0 um, the least plate that the layout generator draws; 6.3 fF with its fringe} 140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPh0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 120 0 0 {name=MNh0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
N 2780 0 2780 120 {}
N 2740 60 2780 60 {lab=dummy}
C {lab_pin.sym} 2740 60 0 0 {name=l33 sig_type=std_logic lab=dummy}
N 2820 30 2820 90 {lab=dummy_n}
N 2820 60 2880 60 {lab=dummy_n}
C {lab_pin.sym} 2880 60 0 1 {name=l34 sig_type=std_logic lab=dummy_n}
N 2820 -30 2820 -60 {}
C {lab_pin.sym} 2820 -60 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 2820 150 2820 180 {}
C {lab_pin.sym} 2820 180 0 1 {name=l36 sig_type=std_logic lab=vss}
N 2820 0 2850 0 {}
C {lab_pin.sym} 2850 0 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 2820 120 2850 120 {}
C {lab_pin.sym} 2850 120 0 1 {name=l38 sig_type=std_logic lab=vss}
T {inverts dummy, drives one gate pair} 2760 300 0 0 0.2 0.2 {}

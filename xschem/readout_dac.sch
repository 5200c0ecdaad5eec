v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=top}
C {ipin.sym} -400 20 0 0 {name=p1 lab=dac5}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dac4}
C {ipin.sym} -400 60 0 0 {name=p3 lab=dac3}
C {ipin.sym} -400 80 0 0 {name=p4 lab=dac2}
C {ipin.sym} -400 100 0 0 {name=p5 lab=dac1}
C {ipin.sym} -400 120 0 0 {name=p6 lab=dac0}
C {ipin.sym} -400 140 0 0 {name=p7 lab=dummy}
C {iopin.sym} -400 160 0 0 {name=p8 lab=vrefp}
C {iopin.sym} -400 180 0 0 {name=p9 lab=vrefn}
C {iopin.sym} -400 200 0 0 {name=p10 lab=vcm}
C {iopin.sym} -400 220 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=bottom5}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {bit 5 to vrefn, scaled with its 32 units} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=dac5}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=bottom5}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=bottom4}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {bit 4 to vrefn, scaled with its 16 units} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=dac4}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=bottom4}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {bit 3 to vrefn, scaled with its 8 units} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=dac3}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 20 170 0 1 {name=l26 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {bit 2 to vrefn, scaled with its 4 units} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 200 0 0 {name=l29 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 320 170 0 1 {name=l30 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 320 230 0 1 {name=l31 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 200 0 0 {name=l33 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 620 170 0 1 {name=l34 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 620 230 0 1 {name=l35 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {bit 1 to vrefn, scaled with its 2 units} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 920 170 0 1 {name=l38 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 200 0 0 {name=l41 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 1220 170 0 1 {name=l42 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 1220 230 0 1 {name=l43 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 1220 200 0 1 {name=l44 sig_type=std_logic lab=vss}
T {bit 0 to vrefn, scaled with its 1 units} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 200 0 0 {name=l45 sig_type=std_logic lab=dac0}
C {lab_pin.sym} 1520 170 0 1 {name=l46 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 1520 230 0 1 {name=l47 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 1520 200 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNh0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 400 0 0 {name=l49 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 20 370 0 1 {name=l50 sig_type=std_logic lab=dummy_n}
C {lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=vss}
T {half-lsb unit drive} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MPh0 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 400 0 0 {name=l53 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 320 370 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l55 sig_type=std_logic lab=dummy_n}
C {lab_pin.sym} 320 400 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNh1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 400 0 0 {name=l57 sig_type=std_logic lab=dummy_n}
C {lab_pin.sym} 620 370 0 1 {name=l58 sig_type=std_logic lab=bottom_half}
C {lab_pin.sym} 620 430 0 1 {name=l59 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {vcm while dummy = 0} 640 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 400 0 0 {name=MPh1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 400 0 0 {name=l61 sig_type=std_logic lab=dummy_n}
C {lab_pin.sym} 920 370 0 1 {name=l62 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 920 430 0 1 {name=l63 sig_type=std_logic lab=bottom_half}
C {lab_pin.sym} 920 400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {vrefp in the search, rounds the code} 940 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=XC5_0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l65 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 430 0 0 {name=l66 sig_type=std_logic lab=bottom5}
T {cu 5.4 fF, bit 5, sets the column gain} 1240 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=XC5_1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 430 0 0 {name=l68 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=XC5_2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l69 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 630 0 0 {name=l70 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=XC5_3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l71 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 630 0 0 {name=l72 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=XC5_4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l73 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 630 0 0 {name=l74 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=XC5_5 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l75 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 630 0 0 {name=l76 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=XC5_6 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l77 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 630 0 0 {name=l78 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=XC5_7 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l79 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 630 0 0 {name=l80 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=XC5_8 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l81 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 830 0 0 {name=l82 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=XC5_9 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l83 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 830 0 0 {name=l84 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=XC5_10 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 830 0 0 {name=l86 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=XC5_11 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l87 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 830 0 0 {name=l88 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=XC5_12 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l89 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 830 0 0 {name=l90 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1500 800 0 0 {name=XC5_13 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 770 0 0 {name=l91 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 830 0 0 {name=l92 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=XC5_14 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l93 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1030 0 0 {name=l94 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=XC5_15 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 0 {name=l95 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 1030 0 0 {name=l96 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=XC5_16 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l97 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 1030 0 0 {name=l98 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=XC5_17 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l99 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 1030 0 0 {name=l100 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=XC5_18 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l101 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1030 0 0 {name=l102 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=XC5_19 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l103 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 1030 0 0 {name=l104 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=XC5_20 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l105 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1230 0 0 {name=l106 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=XC5_21 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l107 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 1230 0 0 {name=l108 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=XC5_22 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l109 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 1230 0 0 {name=l110 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=XC5_23 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l111 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 1230 0 0 {name=l112 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=XC5_24 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l113 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1230 0 0 {name=l114 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=XC5_25 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l115 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 1230 0 0 {name=l116 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=XC5_26 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l117 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1430 0 0 {name=l118 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=XC5_27 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l119 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 1430 0 0 {name=l120 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 600 1400 0 0 {name=XC5_28 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l121 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 1430 0 0 {name=l122 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=XC5_29 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l123 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 1430 0 0 {name=l124 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1200 1400 0 0 {name=XC5_30 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l125 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1430 0 0 {name=l126 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 1500 1400 0 0 {name=XC5_31 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l127 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 1430 0 0 {name=l128 sig_type=std_logic lab=bottom5}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=XC4_0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l129 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1630 0 0 {name=l130 sig_type=std_logic lab=bottom4}
T {cu 5.4 fF, bit 4, sets the column gain} 40 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=XC4_1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l131 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 1630 0 0 {name=l132 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=XC4_2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l133 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 1630 0 0 {name=l134 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=XC4_3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l135 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 1630 0 0 {name=l136 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=XC4_4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l137 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1630 0 0 {name=l138 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=XC4_5 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l139 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 1630 0 0 {name=l140 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=XC4_6 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l141 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 1830 0 0 {name=l142 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=XC4_7 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l143 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 1830 0 0 {name=l144 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 600 1800 0 0 {name=XC4_8 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1770 0 0 {name=l145 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 1830 0 0 {name=l146 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=XC4_9 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l147 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 1830 0 0 {name=l148 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=XC4_10 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l149 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 1830 0 0 {name=l150 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=XC4_11 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l151 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 1830 0 0 {name=l152 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=XC4_12 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l153 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 2030 0 0 {name=l154 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 300 2000 0 0 {name=XC4_13 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1970 0 0 {name=l155 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 2030 0 0 {name=l156 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=XC4_14 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 0 {name=l157 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 2030 0 0 {name=l158 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 900 2000 0 0 {name=XC4_15 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l159 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 2030 0 0 {name=l160 sig_type=std_logic lab=bottom4}
C {sg13g2_pr/cap_cmim.sym} 1200 2000 0 0 {name=XC3_0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l161 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 2030 0 0 {name=l162 sig_type=std_logic lab=bottom3}
T {cu 5.4 fF, bit 3, sets the column gain} 1240 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2000 0 0 {name=XC3_1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1970 0 0 {name=l163 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 2030 0 0 {name=l164 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=XC3_2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l165 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 2230 0 0 {name=l166 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 300 2200 0 0 {name=XC3_3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2170 0 0 {name=l167 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 2230 0 0 {name=l168 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 600 2200 0 0 {name=XC3_4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l169 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 2230 0 0 {name=l170 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 900 2200 0 0 {name=XC3_5 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l171 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 2230 0 0 {name=l172 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1200 2200 0 0 {name=XC3_6 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l173 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 2230 0 0 {name=l174 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 1500 2200 0 0 {name=XC3_7 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2170 0 0 {name=l175 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 2230 0 0 {name=l176 sig_type=std_logic lab=bottom3}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=XC2_0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l177 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 2430 0 0 {name=l178 sig_type=std_logic lab=bottom2}
T {cu 5.4 fF, bit 2, sets the column gain} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=XC2_1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l179 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 2430 0 0 {name=l180 sig_type=std_logic lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=XC2_2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l181 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 2430 0 0 {name=l182 sig_type=std_logic lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 900 2400 0 0 {name=XC2_3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l183 sig_type=std_logic lab=top}
C {lab_pin.sym} 900 2430 0 0 {name=l184 sig_type=std_logic lab=bottom2}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=XC1_0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l185 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 2430 0 0 {name=l186 sig_type=std_logic lab=bottom1}
T {cu 5.4 fF, bit 1, sets the column gain} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=XC1_1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l187 sig_type=std_logic lab=top}
C {lab_pin.sym} 1500 2430 0 0 {name=l188 sig_type=std_logic lab=bottom1}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=XC0_0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l189 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 2630 0 0 {name=l190 sig_type=std_logic lab=bottom0}
T {cu 5.4 fF, bit 0, sets the column gain} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=XCh model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l191 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 2630 0 0 {name=l192 sig_type=std_logic lab=bottom_half}
T {half-lsb unit} 340 2640 0 0 0.2 0.2 {}

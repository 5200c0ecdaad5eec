v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=share}
C {ipin.sym} -400 20 0 0 {name=p1 lab=share_n}
C {ipin.sym} -400 40 0 0 {name=p2 lab=reset}
C {ipin.sym} -400 60 0 0 {name=p3 lab=reset_n}
C {ipin.sym} -400 80 0 0 {name=p4 lab=column}
C {ipin.sym} -400 100 0 0 {name=p5 lab=column_n}
C {iopin.sym} -400 120 0 0 {name=p6 lab=dac1}
C {iopin.sym} -400 140 0 0 {name=p7 lab=dac2}
C {iopin.sym} -400 160 0 0 {name=p8 lab=vcm}
C {iopin.sym} -400 180 0 0 {name=p9 lab=cl}
C {iopin.sym} -400 200 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 220 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=share}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=acc}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {share from c1, no dummy: turn-on and turn-off charge cancel on acc} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=share_n}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=acc}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=share}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=acc}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {share from c2, twice c1} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=share_n}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=acc}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 sig_type=std_logic lab=acc}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {reset to vcm in cycle 0} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=acc}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {wider p to balance n channel charge at vcm} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=column}
C {lab_pin.sym} 20 170 0 1 {name=l26 sig_type=std_logic lab=cl}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=acc}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {column switch} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 200 0 0 {name=l29 sig_type=std_logic lab=column_n}
C {lab_pin.sym} 320 170 0 1 {name=l30 sig_type=std_logic lab=acc}
C {lab_pin.sym} 320 230 0 1 {name=l31 sig_type=std_logic lab=cl}
C {lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 200 0 0 {name=l33 sig_type=std_logic lab=column_n}
C {lab_pin.sym} 620 170 0 1 {name=l34 sig_type=std_logic lab=cl}
C {lab_pin.sym} 620 230 0 1 {name=l35 sig_type=std_logic lab=cl}
C {lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {dummy of equal channel area on cl} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=column}
C {lab_pin.sym} 920 170 0 1 {name=l38 sig_type=std_logic lab=cl}
C {lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=cl}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {dummy of equal channel area on cl} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=XC1 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l41 sig_type=std_logic lab=acc}
C {lab_pin.sym} 1200 230 0 0 {name=l42 sig_type=std_logic lab=vss}
T {cacc = 3 cw, three units} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 200 0 0 {name=XC2 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l43 sig_type=std_logic lab=acc}
C {lab_pin.sym} 1500 230 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=XC3 model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l45 sig_type=std_logic lab=acc}
C {lab_pin.sym} 0 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=XC4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l47 sig_type=std_logic lab=acc}
C {lab_pin.sym} 300 430 0 0 {name=l48 sig_type=std_logic lab=vss}
T {trim for the switch and dummy load on the dac nodes, 6.3 fF} 340 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=XW1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l49 sig_type=std_logic lab=acc}
C {lab_pin.sym} 600 430 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire load} 640 440 0 0 0.2 0.2 {}

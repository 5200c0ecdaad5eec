v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 180 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -370 0 0 {name=p3 lab=clk}
C {opin.sym} 2300 -150 0 0 {name=p4 lab=outp}
C {opin.sym} 2300 -280 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p7 lab=vss}
N -300 -400 2300 -400 {}
N -300 400 2300 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -320 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 200 -320 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {precharge} 220 -312 0 0 0.2 0.2 {}
N 200 -350 200 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -320 0 0 {name=M5 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -320 0 1 {name=l9 sig_type=std_logic lab=vdd}
N 300 -350 300 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -320 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 400 -320 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 400 -350 400 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -320 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -320 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 500 -350 500 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -320 0 0 {name=M6 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -320 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {twice the first cut, for the extracted wiring} 620 -312 0 0 0.2 0.2 {}
N 600 -350 600 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -320 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -320 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 700 -350 700 -400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=M3 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -200 0 0 {name=M4 l=0.25u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {cross-coupled nmos, the largest share of the latch offset} 620 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pair, 2 fingers interdigitated with M2} 320 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -60 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -60 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 80 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 450 80 0 1 {name=l18 sig_type=std_logic lab=vss}
T {clocked tail} 470 88 0 0 0.2 0.2 {}
N -300 -370 660 -370 {}
N 160 -320 160 -370 {}
N 360 -320 360 -370 {}
N 460 -320 460 -370 {}
N 660 -320 660 -370 {}
N -250 -370 -250 150 {}
N -250 150 390 150 {}
N 390 150 390 80 {}
N 390 80 410 80 {}
N 300 -290 300 -230 {}
N 600 -290 600 -230 {}
N 200 -290 200 -270 {}
N 200 -270 300 -270 {}
N 700 -290 700 -140 {}
N 600 -270 700 -270 {}
N 300 -250 860 -250 {}
N 540 -250 540 -200 {}
N 540 -200 560 -200 {}
N 540 -250 540 -320 {}
N 540 -320 560 -320 {}
N 600 -260 240 -260 {}
N 240 -260 240 -200 {}
N 240 -200 260 -200 {}
N 240 -260 240 -320 {}
N 240 -320 260 -320 {}
N 300 -170 300 -90 {}
N 600 -170 600 -90 {}
N 400 -290 400 -130 {}
N 400 -130 300 -130 {}
N 500 -290 500 -130 {}
N 500 -130 600 -130 {}
N 300 -30 300 0 {}
N 600 -30 600 0 {}
N 300 0 600 0 {}
N 450 0 450 50 {}
N 450 110 450 400 {}
N -300 -60 260 -60 {}
N -300 180 520 180 {}
N 520 180 520 -60 {}
N 520 -60 560 -60 {}
C {lab_pin.sym} 300 -270 0 0 {name=l19 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 700 -270 0 1 {name=l20 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 300 -130 0 0 {name=l21 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 600 -130 0 1 {name=l22 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 450 0 0 1 {name=l23 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -320 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {buffers, twice the first cut} 940 -312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -200 0 1 {name=l25 sig_type=std_logic lab=vss}
N 920 -350 920 -400 {}
N 920 -290 920 -230 {}
N 920 -170 920 400 {}
N 880 -320 860 -320 {}
N 860 -320 860 -200 {}
N 860 -200 880 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -320 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -320 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 -200 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1120 -350 1120 -400 {}
N 1120 -290 1120 -230 {}
N 1120 -170 1120 400 {}
N 1080 -320 1060 -320 {}
N 1060 -320 1060 -200 {}
N 1060 -200 1080 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -320 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -320 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -200 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1320 -200 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1320 -350 1320 -400 {}
N 1320 -290 1320 -230 {}
N 1320 -170 1320 400 {}
N 1280 -320 1260 -320 {}
N 1260 -320 1260 -200 {}
N 1260 -200 1280 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -320 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -320 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1520 -350 1520 -400 {}
N 1520 -290 1520 -230 {}
N 1520 -170 1520 400 {}
N 1480 -320 1460 -320 {}
N 1460 -320 1460 -200 {}
N 1460 -200 1480 -200 {}
N 1040 -140 1040 -260 {}
N 1040 -260 1060 -260 {}
N 700 -140 1040 -140 {}
N 920 -250 1240 -250 {}
N 1240 -250 1260 -250 {}
N 1120 -240 1460 -240 {}
N 1320 -260 1660 -260 {}
C {lab_pin.sym} 920 -250 0 1 {name=l32 sig_type=std_logic lab=set}
C {lab_pin.sym} 1120 -240 0 1 {name=l33 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1660 -260 0 1 {name=l34 sig_type=std_logic lab=set_buffered_n}
C {lab_pin.sym} 1520 -270 0 0 {name=l35 sig_type=std_logic lab=reset_buffered_n}
N 1680 -320 1660 -320 {}
N 1660 -320 1660 -200 {}
N 1660 -200 1680 -200 {}
N 1520 -270 1960 -270 {}
N 1980 -320 1960 -320 {}
N 1960 -320 1960 -200 {}
N 1960 -200 1980 -200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -320 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -320 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -200 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -80 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1720 -80 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1720 -350 1720 -400 {}
N 1720 -290 1720 -230 {}
N 1720 -170 1720 -140 {}
N 1720 -140 1720 -110 {}
N 1720 -50 1720 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -320 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -320 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -200 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -80 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -80 0 1 {name=l41 sig_type=std_logic lab=vss}
N 2020 -350 2020 -400 {}
N 2020 -290 2020 -230 {}
N 2020 -170 2020 -140 {}
N 2020 -140 2020 -110 {}
N 2020 -50 2020 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -320 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -320 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {output latch} 1840 -312 0 0 0.2 0.2 {}
N 1820 -350 1820 -400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -320 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -320 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 2120 -350 2120 -400 {}
C {lab_pin.sym} 1720 -140 0 1 {name=l44 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 2020 -140 0 1 {name=l45 sig_type=std_logic lab=stack_n}
N 1820 -290 1820 -280 {}
N 1820 -280 1720 -280 {}
N 2120 -290 2120 -280 {}
N 2120 -280 2020 -280 {}
N 2080 -320 2080 -370 {}
N 2080 -370 1760 -370 {}
N 1760 -370 1760 -280 {}
N 1790 -280 1790 -40 {}
N 1790 -40 1960 -40 {}
N 1960 -40 1960 -80 {}
N 1960 -80 1980 -80 {}
N 2060 -280 2060 -20 {}
N 2060 -20 1650 -20 {}
N 1650 -20 1650 -80 {}
N 1650 -80 1680 -80 {}
N 2120 -280 2160 -280 {}
N 2160 -280 2160 -380 {}
N 2160 -380 1780 -380 {}
N 1780 -380 1780 -320 {}
N 1790 -150 2300 -150 {}
N 2160 -280 2300 -280 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MD1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 320 0 1 {name=l46 sig_type=std_logic lab=vss}
T {pair dummy} 840 328 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 320 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 290 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 350 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MD2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 320 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 320 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 290 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l53 sig_type=std_logic lab=vss}

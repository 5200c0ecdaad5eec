v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 180 0 0 {name=p2 lab=inn}
C {opin.sym} 900 -240 0 0 {name=p3 lab=outp}
C {opin.sym} 900 -260 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 20 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p7 lab=vss}
N -300 -400 1000 -400 {}
N -300 400 1000 400 {}
C {sg13g2_pr/rppd.sym} 300 -320 0 0 {name=R1 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 300 -350 300 -400 {}
T {load, drops only 0.3 V so the clear pmos has gate drive; gain near 5, 0.45 ns} 320 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -320 0 0 {name=R2 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 600 -350 600 -400 {}
T {matches R1} 620 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -200 0 0 {name=M3 l=0.25u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cascode, narrow to keep its drain off the output} 320 -192 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -200 0 0 {name=M4 l=0.25u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -200 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=M1 l=0.25u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 300 -60 0 1 {name=l10 sig_type=std_logic lab=vss}
T {pair, 4 fingers interdigitated with M2, 1 uA/um} 320 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -60 0 0 {name=M2 l=0.25u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=10.6p ad=7.6p ps=62.12u pd=41.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 600 -60 0 1 {name=l11 sig_type=std_logic lab=vss}
N 300 -290 300 -230 {}
N 600 -290 600 -230 {}
N 300 -170 300 -90 {}
N 600 -170 600 -90 {}
N 300 -260 900 -260 {}
N 600 -240 900 -240 {}
N 300 -30 300 0 {}
N 600 -30 600 0 {}
N 300 0 600 0 {}
N 450 0 450 50 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 80 0 0 {name=M5 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 450 80 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail, 80 uA from a 4:1 mirror} 470 88 0 0 0.2 0.2 {}
N 450 110 450 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -170 80 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -150 80 0 1 {name=l13 sig_type=std_logic lab=vss}
T {diode of the 20 uA bias} -130 88 0 0 0.2 0.2 {}
N -300 20 390 20 {}
N 390 20 390 80 {}
N 390 80 410 80 {}
N -150 20 -150 50 {}
N -190 20 -190 80 {}
N -150 110 -150 400 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -150 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -150 0 1 {name=l14 sig_type=std_logic lab=vss}
T {sinks the pmos bias diode} 20 -142 0 0 0.2 0.2 {}
N -100 20 -100 -150 {}
N -100 -150 -40 -150 {}
N 0 -120 0 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 0 -320 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {diode} 20 -312 0 0 0.2 0.2 {}
N 0 -350 0 -400 {}
N 0 -290 0 -180 {}
N -40 -320 -40 -270 {}
N -40 -270 0 -270 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 -320 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 150 -320 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {feeds the cascode diode} 170 -312 0 0 0.2 0.2 {}
N 150 -350 150 -400 {}
N 0 -270 60 -270 {}
N 60 -270 60 -320 {}
N 60 -320 110 -320 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 -100 0 0 {name=M7 l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 150 -100 0 1 {name=l17 sig_type=std_logic lab=vss}
T {cascode diode, drops one VGS above the tail} 170 -92 0 0 0.2 0.2 {}
N 150 -290 150 -130 {}
N 110 -100 110 -250 {}
N 110 -250 150 -250 {}
N 150 -250 540 -250 {}
N 540 -250 540 -200 {}
N 540 -200 560 -200 {}
N 150 -200 260 -200 {}
N 150 -70 150 0 {}
N 150 0 300 0 {}
C {lab_pin.sym} 300 -130 0 0 {name=l18 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 600 -130 0 1 {name=l19 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 450 0 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 150 -250 0 0 {name=l21 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 0 -270 0 0 {name=l22 sig_type=std_logic lab=bias_p}
N -300 -60 260 -60 {}
N -300 180 520 180 {}
N 520 180 520 -60 {}
N 520 -60 560 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 320 0 0 {name=MD1 l=0.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 320 0 1 {name=l23 sig_type=std_logic lab=vss}
T {pair dummy} 840 328 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 320 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 290 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 350 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 320 0 0 {name=MD2 l=0.25u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 320 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 320 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 290 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 350 0 1 {name=l30 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p8 lab=clear_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -320 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clear, shorts the outputs from the rising edge until the new trial word has moved the column line} 800 -332 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -350 0 1 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 -290 0 1 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 740 -320 0 0 {name=l33 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 780 -320 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {ipin.sym} -300 -230 0 0 {name=p9 lab=clear}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -140 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {equalizer, levels the pair drains in the clear, so a side cut off by a large input recovers before the release} 800 -152 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -170 0 1 {name=l35 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 780 -110 0 1 {name=l36 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 740 -140 0 0 {name=l37 sig_type=std_logic lab=clear}
C {lab_pin.sym} 780 -140 0 1 {name=l38 sig_type=std_logic lab=vss}

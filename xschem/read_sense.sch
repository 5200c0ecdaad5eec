v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {precharge, beats the keeper nmos} -100 -120 0 0 0.2 0.2 {}
T {keeper long and weak so one read stack wins} -100 500 0 0 0.2 0.2 {}
T {sense p 2x n, trips early on a falling bitline} 300 500 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=precharge_n}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=rbl0}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=rbl1}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=rbl2}
C {opin.sym} -300 -140 0 0 {name=p5 lab=bit0}
C {opin.sym} -300 -100 0 0 {name=p6 lab=bit1}
C {opin.sym} -300 -60 0 0 {name=p7 lab=bit2}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=precharge_n}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=rbl0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 20 170 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=rbl0}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 400 0 0 {name=l9 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 20 370 0 0 {name=l10 sig_type=std_logic lab=rbl0}
C {lab_pin.sym} 20 430 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 200 0 0 {name=l13 sig_type=std_logic lab=rbl0}
C {lab_pin.sym} 420 170 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 420 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 400 0 0 {name=l17 sig_type=std_logic lab=rbl0}
C {lab_pin.sym} 420 370 0 0 {name=l18 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 420 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=precharge_n}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=rbl1}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 200 0 0 {name=l25 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1020 170 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l27 sig_type=std_logic lab=rbl1}
C {lab_pin.sym} 1020 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 400 0 0 {name=l29 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1020 370 0 0 {name=l30 sig_type=std_logic lab=rbl1}
C {lab_pin.sym} 1020 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 200 0 0 {name=l33 sig_type=std_logic lab=rbl1}
C {lab_pin.sym} 1420 170 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 230 0 0 {name=l35 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1420 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1380 400 0 0 {name=l37 sig_type=std_logic lab=rbl1}
C {lab_pin.sym} 1420 370 0 0 {name=l38 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1420 430 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 400 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 0 0 0 {name=l41 sig_type=std_logic lab=precharge_n}
C {lab_pin.sym} 2020 -30 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l43 sig_type=std_logic lab=rbl2}
C {lab_pin.sym} 2020 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M12 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 200 0 0 {name=l45 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2020 170 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 230 0 0 {name=l47 sig_type=std_logic lab=rbl2}
C {lab_pin.sym} 2020 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 400 0 0 {name=l49 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2020 370 0 0 {name=l50 sig_type=std_logic lab=rbl2}
C {lab_pin.sym} 2020 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 200 0 0 {name=l53 sig_type=std_logic lab=rbl2}
C {lab_pin.sym} 2420 170 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 230 0 0 {name=l55 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2420 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 400 0 0 {name=l57 sig_type=std_logic lab=rbl2}
C {lab_pin.sym} 2420 370 0 0 {name=l58 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2420 430 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l60 sig_type=std_logic lab=vss}

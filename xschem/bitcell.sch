v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pull-up minimum, weakest in the cell} -100 -120 0 0 0.2 0.2 {}
T {access 2x pull-up for write at sf_cold} -100 100 0 0 0.2 0.2 {}
T {pull-down 1.67x access for read stability} -100 300 0 0 0.2 0.2 {}
T {read stack, beats the keeper at ss_cold} 700 100 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=wwl}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=wbl}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=wblb}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=rwl}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=rbl}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 20 170 0 0 {name=l10 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 200 0 0 {name=l13 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 320 170 0 0 {name=l14 sig_type=std_logic lab=wblb}
C {lab_pin.sym} 320 230 0 0 {name=l15 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 400 0 0 {name=l17 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 370 0 0 {name=l18 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 430 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 400 0 0 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 320 370 0 0 {name=l22 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 200 0 0 {name=l25 sig_type=std_logic lab=rwl}
C {lab_pin.sym} 720 170 0 0 {name=l26 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 720 230 0 0 {name=l27 sig_type=std_logic lab=stack}
C {lab_pin.sym} 720 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 680 400 0 0 {name=l29 sig_type=std_logic lab=q}
C {lab_pin.sym} 720 370 0 0 {name=l30 sig_type=std_logic lab=stack}
C {lab_pin.sym} 720 430 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 400 0 0 {name=l32 sig_type=std_logic lab=vss}

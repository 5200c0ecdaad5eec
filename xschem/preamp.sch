v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 40 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 80 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 120 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 160 0 0 {name=p_ibias lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l15 sig_type=std_logic lab=outn}
T {load, sets gain near 11 at tt} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2 w=0.5e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l19 sig_type=std_logic lab=outp}
T {matches R1} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 200 0 0 {name=l30 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 20 170 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 230 0 0 {name=l32 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 20 200 0 0 {name=l33 sig_type=std_logic lab=vss}
T {cascode, same size as pair} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 200 0 0 {name=l36 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 230 0 0 {name=l38 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 420 200 0 0 {name=l39 sig_type=std_logic lab=vss}
T {cascode, same size as pair} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 370 0 0 {name=l43 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 20 430 0 0 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 400 0 0 {name=l45 sig_type=std_logic lab=vss}
T {2 ua/um, vgs under 0.42 v at ss_cold} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=0.25u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 400 0 0 {name=l48 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 370 0 0 {name=l49 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 420 430 0 0 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 400 0 0 {name=l51 sig_type=std_logic lab=vss}
T {matches M1} 460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M5 l=1u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1p ad=7.6p ps=53.64u pd=43.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 600 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 570 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 630 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l57 sig_type=std_logic lab=vss}
T {4x bias, 80 ua tail} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.36u pd=10.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 600 0 0 {name=l60 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 570 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 630 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l63 sig_type=std_logic lab=vss}
T {ibias diode, 2 ua/um} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M7 l=2u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.068p ad=0.068p ps=1.08u pd=1.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 200 0 0 {name=l66 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 820 170 0 0 {name=l67 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 820 230 0 0 {name=l68 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 200 0 0 {name=l69 sig_type=std_logic lab=vss}
T {long diode on tail, sets pair vds} 860 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M8 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 200 0 0 {name=l72 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1220 170 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 230 0 0 {name=l74 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1220 200 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {2 ua into cascode diode} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M9 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 200 0 0 {name=l78 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 170 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 230 0 0 {name=l80 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 200 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {matches M8} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 400 0 0 {name=l84 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 370 0 0 {name=l85 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 430 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l87 sig_type=std_logic lab=vss}
T {ibias over 10} 1660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=MD1 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 800 0 0 {name=ld1-200 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 770 0 0 {name=ld120-30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 830 0 0 {name=ld12030 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 800 0 0 {name=ld1200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=MD2 l=0.25u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -320 800 0 0 {name=ld2-200 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 770 0 0 {name=ld220-30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 830 0 0 {name=ld22030 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 800 0 0 {name=ld2200 sig_type=std_logic lab=vss}

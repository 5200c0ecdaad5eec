v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 40 0 0 {name=p_inn lab=inn}
C {ipin.sym} -400 80 0 0 {name=p_clk lab=clk}
C {opin.sym} -400 120 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 160 0 0 {name=p_outn lab=outn}
C {iopin.sym} -400 200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
T {reset} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 0 0 0 {name=l20 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l22 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 420 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {reset} 460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 20 170 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l28 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 200 0 0 {name=l29 sig_type=std_logic lab=vdd}
T {regeneration} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 200 0 0 {name=l32 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 420 170 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 0 0 {name=l34 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 420 200 0 0 {name=l35 sig_type=std_logic lab=vdd}
T {matches M5} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 400 0 0 {name=l38 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 20 370 0 0 {name=l39 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 20 430 0 0 {name=l40 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 20 400 0 0 {name=l41 sig_type=std_logic lab=vss}
T {regeneration, l=0.25 for matching} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M4 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 400 0 0 {name=l44 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 420 370 0 0 {name=l45 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 420 430 0 0 {name=l46 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 420 400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {matches M3} 460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 400 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 370 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 430 0 0 {name=l52 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 820 400 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {reset} 860 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 400 0 0 {name=l56 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 370 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 430 0 0 {name=l58 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 1220 400 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {reset} 1260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 570 0 0 {name=l63 sig_type=std_logic lab=drain_p}
C {lab_pin.sym} 20 630 0 0 {name=l64 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l65 sig_type=std_logic lab=vss}
T {2 um2 of gate for offset} 60 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 380 600 0 0 {name=l68 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 570 0 0 {name=l69 sig_type=std_logic lab=drain_n}
C {lab_pin.sym} 420 630 0 0 {name=l70 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 600 0 0 {name=l71 sig_type=std_logic lab=vss}
T {matches M1} 460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 800 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 770 0 0 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 830 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l77 sig_type=std_logic lab=vss}
T {clocked tail} 260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 600 0 0 {name=l88 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1620 570 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 630 0 0 {name=l90 sig_type=std_logic lab=set}
C {lab_pin.sym} 1620 600 0 0 {name=l91 sig_type=std_logic lab=vdd}
T {buffer, same load on both sides} 1660 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 800 0 0 {name=l94 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1620 770 0 0 {name=l95 sig_type=std_logic lab=set}
C {lab_pin.sym} 1620 830 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l97 sig_type=std_logic lab=vss}
T {buffer, same load on both sides} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 600 0 0 {name=l100 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2020 570 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 630 0 0 {name=l102 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2020 600 0 0 {name=l103 sig_type=std_logic lab=vdd}
T {matches M20} 2060 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 800 0 0 {name=l106 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2020 770 0 0 {name=l107 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2020 830 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l109 sig_type=std_logic lab=vss}
T {matches M21} 2060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 600 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 600 0 0 {name=l112 sig_type=std_logic lab=set}
C {lab_pin.sym} 2420 570 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 630 0 0 {name=l114 sig_type=std_logic lab=set_buffered_n}
C {lab_pin.sym} 2420 600 0 0 {name=l115 sig_type=std_logic lab=vdd}
T {restores polarity} 2460 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 800 0 0 {name=l118 sig_type=std_logic lab=set}
C {lab_pin.sym} 2420 770 0 0 {name=l119 sig_type=std_logic lab=set_buffered_n}
C {lab_pin.sym} 2420 830 0 0 {name=l120 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l121 sig_type=std_logic lab=vss}
T {restores polarity} 2460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 600 0 0 {name=l124 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2820 570 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 630 0 0 {name=l126 sig_type=std_logic lab=reset_buffered_n}
C {lab_pin.sym} 2820 600 0 0 {name=l127 sig_type=std_logic lab=vdd}
T {restores polarity} 2860 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 800 0 0 {name=l130 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2820 770 0 0 {name=l131 sig_type=std_logic lab=reset_buffered_n}
C {lab_pin.sym} 2820 830 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l133 sig_type=std_logic lab=vss}
T {restores polarity} 2860 790 0 0 0.2 0.2 {}
T {The sr latch state would load set_n and reset_n unequally and shift the trip point, so each side has its own buffer.} 1600 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 0 0 0 {name=l137 sig_type=std_logic lab=set_buffered_n}
C {lab_pin.sym} 1620 -30 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l139 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 0 0 0 {name=l140 sig_type=std_logic lab=vdd}
T {nand, set side} 1660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1980 0 0 0 {name=l143 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 -30 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l145 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2020 0 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {nand, set side} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 200 0 0 {name=l149 sig_type=std_logic lab=set_buffered_n}
C {lab_pin.sym} 1620 170 0 0 {name=l150 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 230 0 0 {name=l151 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1620 200 0 0 {name=l152 sig_type=std_logic lab=vss}
T {nand, set side} 1660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1580 400 0 0 {name=l155 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 370 0 0 {name=l156 sig_type=std_logic lab=stack_p}
C {lab_pin.sym} 1620 430 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l158 sig_type=std_logic lab=vss}
T {nand, set side} 1660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 0 0 0 {name=l161 sig_type=std_logic lab=reset_buffered_n}
C {lab_pin.sym} 2420 -30 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 30 0 0 {name=l163 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 0 0 0 {name=l164 sig_type=std_logic lab=vdd}
T {nand, reset side} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2780 0 0 0 {name=l167 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2820 -30 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 30 0 0 {name=l169 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2820 0 0 0 {name=l170 sig_type=std_logic lab=vdd}
T {nand, reset side} 2860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 200 0 0 {name=l173 sig_type=std_logic lab=reset_buffered_n}
C {lab_pin.sym} 2420 170 0 0 {name=l174 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 230 0 0 {name=l175 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 2420 200 0 0 {name=l176 sig_type=std_logic lab=vss}
T {nand, reset side} 2460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2380 400 0 0 {name=l179 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2420 370 0 0 {name=l180 sig_type=std_logic lab=stack_n}
C {lab_pin.sym} 2420 430 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l182 sig_type=std_logic lab=vss}
T {nand, reset side} 2460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=MD1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -420 800 0 0 {name=ld1-200 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 770 0 0 {name=ld120-30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 830 0 0 {name=ld12030 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 800 0 0 {name=ld1200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 800 0 0 {name=MD2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -320 800 0 0 {name=ld2-200 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 770 0 0 {name=ld220-30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 830 0 0 {name=ld22030 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 800 0 0 {name=ld2200 sig_type=std_logic lab=vss}

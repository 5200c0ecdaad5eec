v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=bit0}
C {ipin.sym} -400 20 0 0 {name=p1 lab=bit1}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sign}
C {ipin.sym} -400 60 0 0 {name=p3 lab=xbit}
C {ipin.sym} -400 80 0 0 {name=p4 lab=xsign}
C {ipin.sym} -400 100 0 0 {name=p5 lab=charge}
C {ipin.sym} -400 120 0 0 {name=p6 lab=hold}
C {iopin.sym} -400 140 0 0 {name=p7 lab=vrefp}
C {iopin.sym} -400 160 0 0 {name=p8 lab=vrefn}
C {iopin.sym} -400 180 0 0 {name=p9 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p10 lab=dac1}
C {iopin.sym} -400 220 0 0 {name=p11 lab=dac2}
C {iopin.sym} -400 240 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 260 0 0 {name=p13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=sign}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {product sign, sign xor xsign} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=sign}
C {lab_pin.sym} 320 -30 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=xsign}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=xsign_n}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=xsign}
C {lab_pin.sym} 920 -30 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=xsign_n}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 0 0 0 {name=l17 sig_type=std_logic lab=xsign_n}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 sig_type=std_logic lab=product}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=sign}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {pass sign when xsign = 0} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 0 0 0 {name=l21 sig_type=std_logic lab=xsign}
C {lab_pin.sym} 1520 -30 0 1 {name=l22 sig_type=std_logic lab=sign}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=product}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 200 0 0 {name=l25 sig_type=std_logic lab=xsign}
C {lab_pin.sym} 20 170 0 1 {name=l26 sig_type=std_logic lab=product}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {pass sign_n when xsign = 1} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=MP4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 200 0 0 {name=l29 sig_type=std_logic lab=xsign_n}
C {lab_pin.sym} 320 170 0 1 {name=l30 sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 320 230 0 1 {name=l31 sig_type=std_logic lab=product}
C {lab_pin.sym} 320 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 200 0 0 {name=l33 sig_type=std_logic lab=product}
C {lab_pin.sym} 620 170 0 1 {name=l34 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 620 230 0 1 {name=l35 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {vrefp for positive product, 1.5k} 640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 200 0 0 {name=l37 sig_type=std_logic lab=product}
C {lab_pin.sym} 920 170 0 1 {name=l38 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 920 230 0 1 {name=l39 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 920 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {vrefn for negative product} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=XW0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l41 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1200 230 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire load} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN10a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 200 0 0 {name=l43 sig_type=std_logic lab=xbit}
C {lab_pin.sym} 1520 170 0 1 {name=l44 sig_type=std_logic lab=bx1_n}
C {lab_pin.sym} 1520 230 0 1 {name=l45 sig_type=std_logic lab=x10}
C {lab_pin.sym} 1520 200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {c1 enable logic, minimum gates} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN10b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 400 0 0 {name=l47 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 20 370 0 1 {name=l48 sig_type=std_logic lab=x10}
C {lab_pin.sym} 20 430 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=MP10a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 400 0 0 {name=l51 sig_type=std_logic lab=xbit}
C {lab_pin.sym} 320 370 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 430 0 1 {name=l53 sig_type=std_logic lab=bx1_n}
C {lab_pin.sym} 320 400 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MP10b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 400 0 0 {name=l55 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 620 370 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l57 sig_type=std_logic lab=bx1_n}
C {lab_pin.sym} 620 400 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 400 0 0 {name=l59 sig_type=std_logic lab=bx1_n}
C {lab_pin.sym} 920 370 0 1 {name=l60 sig_type=std_logic lab=bx1}
C {lab_pin.sym} 920 430 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP11 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 400 0 0 {name=l63 sig_type=std_logic lab=bx1_n}
C {lab_pin.sym} 1220 370 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l65 sig_type=std_logic lab=bx1}
C {lab_pin.sym} 1220 400 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MN12a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 400 0 0 {name=l67 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1520 370 0 1 {name=l68 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 1520 430 0 1 {name=l69 sig_type=std_logic lab=x12}
C {lab_pin.sym} 1520 400 0 1 {name=l70 sig_type=std_logic lab=vss}
T {drives the p reference switch, scaled with it} 1540 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN12b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 600 0 0 {name=l71 sig_type=std_logic lab=bx1}
C {lab_pin.sym} 20 570 0 1 {name=l72 sig_type=std_logic lab=x12}
C {lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP12a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 600 0 0 {name=l75 sig_type=std_logic lab=charge}
C {lab_pin.sym} 320 570 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l77 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 320 600 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP12b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 600 0 0 {name=l79 sig_type=std_logic lab=bx1}
C {lab_pin.sym} 620 570 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l81 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 620 600 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 600 0 0 {name=l83 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 920 570 0 1 {name=l84 sig_type=std_logic lab=en1}
C {lab_pin.sym} 920 630 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP13 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 600 0 0 {name=l87 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 1220 570 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l89 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 600 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MN14a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 600 0 0 {name=l91 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1520 570 0 1 {name=l92 sig_type=std_logic lab=vcm1_n}
C {lab_pin.sym} 1520 630 0 1 {name=l93 sig_type=std_logic lab=x14}
C {lab_pin.sym} 1520 600 0 1 {name=l94 sig_type=std_logic lab=vss}
T {vcm while held or not enabled, sized for a fast edge at the switch} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN14b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 800 0 0 {name=l95 sig_type=std_logic lab=bx1_n}
C {lab_pin.sym} 20 770 0 1 {name=l96 sig_type=std_logic lab=x14}
C {lab_pin.sym} 20 830 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MN14c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 800 0 0 {name=l99 sig_type=std_logic lab=hold}
C {lab_pin.sym} 320 770 0 1 {name=l100 sig_type=std_logic lab=vcm1_n}
C {lab_pin.sym} 320 830 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 800 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MP14a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 800 0 0 {name=l103 sig_type=std_logic lab=charge}
C {lab_pin.sym} 620 770 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 830 0 1 {name=l105 sig_type=std_logic lab=y14}
C {lab_pin.sym} 620 800 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MP14b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 800 0 0 {name=l107 sig_type=std_logic lab=bx1_n}
C {lab_pin.sym} 920 770 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 830 0 1 {name=l109 sig_type=std_logic lab=y14}
C {lab_pin.sym} 920 800 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP14c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 800 0 0 {name=l111 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 770 0 1 {name=l112 sig_type=std_logic lab=y14}
C {lab_pin.sym} 1220 830 0 1 {name=l113 sig_type=std_logic lab=vcm1_n}
C {lab_pin.sym} 1220 800 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MN15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 800 0 0 {name=l115 sig_type=std_logic lab=vcm1_n}
C {lab_pin.sym} 1520 770 0 1 {name=l116 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 1520 830 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP15 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 1000 0 0 {name=l119 sig_type=std_logic lab=vcm1_n}
C {lab_pin.sym} 20 970 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l121 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 20 1000 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MN110 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1000 0 0 {name=l123 sig_type=std_logic lab=en1}
C {lab_pin.sym} 320 970 0 1 {name=l124 sig_type=std_logic lab=en1_late}
C {lab_pin.sym} 320 1030 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l126 sig_type=std_logic lab=vss}
T {late complements, so each n dummy closes after its switch opens} 340 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MP110 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1000 0 0 {name=l127 sig_type=std_logic lab=en1}
C {lab_pin.sym} 620 970 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l129 sig_type=std_logic lab=en1_late}
C {lab_pin.sym} 620 1000 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MN111 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 1000 0 0 {name=l131 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 920 970 0 1 {name=l132 sig_type=std_logic lab=vcm1_late}
C {lab_pin.sym} 920 1030 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MP111 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1000 0 0 {name=l135 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 1220 970 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l137 sig_type=std_logic lab=vcm1_late}
C {lab_pin.sym} 1220 1000 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MN16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 1000 0 0 {name=l139 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1520 970 0 1 {name=l140 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1520 1030 0 1 {name=l141 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1520 1000 0 1 {name=l142 sig_type=std_logic lab=vss}
T {reference switch, far from vcm so both corners drive it hard} 1540 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 1200 0 0 {name=l143 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 20 1170 0 1 {name=l144 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 20 1230 0 1 {name=l145 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 20 1200 0 1 {name=l146 sig_type=std_logic lab=vdd}
T {p half passes vrefp} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MN17 l=0.13u w=0.115u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0391p ad=0.0391p ps=0.91u pd=0.91u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1200 0 0 {name=l147 sig_type=std_logic lab=en1_late}
C {lab_pin.sym} 320 1170 0 1 {name=l148 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 320 1230 0 1 {name=l149 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 320 1200 0 1 {name=l150 sig_type=std_logic lab=vss}
T {dummy, trimmed for zero charge at vrefn} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MP17 l=0.13u w=0.335u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.1139p ad=0.1139p ps=1.35u pd=1.35u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1200 0 0 {name=l151 sig_type=std_logic lab=en1}
C {lab_pin.sym} 620 1170 0 1 {name=l152 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 620 1230 0 1 {name=l153 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 620 1200 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {dummy, trimmed for zero charge at vrefp} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MN18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 1200 0 0 {name=l155 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 920 1170 0 1 {name=l156 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 920 1230 0 1 {name=l157 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 920 1200 0 1 {name=l158 sig_type=std_logic lab=vss}
T {vcm switch; near vcm at ss_cold it is too slow, an open item} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP18 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1200 0 0 {name=l159 sig_type=std_logic lab=vcm1_n}
C {lab_pin.sym} 1220 1170 0 1 {name=l160 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 1230 0 1 {name=l161 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1220 1200 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {p half helps at ss_cold} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MN19 l=0.13u w=0.31u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1054p ad=0.1054p ps=1.3u pd=1.3u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 1200 0 0 {name=l163 sig_type=std_logic lab=vcm1_late}
C {lab_pin.sym} 1520 1170 0 1 {name=l164 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1520 1230 0 1 {name=l165 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 1520 1200 0 1 {name=l166 sig_type=std_logic lab=vss}
T {dummy, trimmed for zero charge at tt and ff_hot} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 1400 0 0 {name=l167 sig_type=std_logic lab=vcm1}
C {lab_pin.sym} 20 1370 0 1 {name=l168 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 20 1430 0 1 {name=l169 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 20 1400 0 1 {name=l170 sig_type=std_logic lab=vdd}
T {half-width dummy, antiphase} 40 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1400 0 0 {name=XC1a model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l171 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 300 1430 0 0 {name=l172 sig_type=std_logic lab=vss}
T {cw 12.2 fF} 340 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=XW1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l173 sig_type=std_logic lab=dac1}
C {lab_pin.sym} 600 1430 0 0 {name=l174 sig_type=std_logic lab=vss}
T {wire load} 640 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MN20a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 1400 0 0 {name=l175 sig_type=std_logic lab=xbit}
C {lab_pin.sym} 920 1370 0 1 {name=l176 sig_type=std_logic lab=bx2_n}
C {lab_pin.sym} 920 1430 0 1 {name=l177 sig_type=std_logic lab=x20}
C {lab_pin.sym} 920 1400 0 1 {name=l178 sig_type=std_logic lab=vss}
T {c2 enable logic, minimum gates} 940 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MN20b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1400 0 0 {name=l179 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1220 1370 0 1 {name=l180 sig_type=std_logic lab=x20}
C {lab_pin.sym} 1220 1430 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1400 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=MP20a l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 1400 0 0 {name=l183 sig_type=std_logic lab=xbit}
C {lab_pin.sym} 1520 1370 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1430 0 1 {name=l185 sig_type=std_logic lab=bx2_n}
C {lab_pin.sym} 1520 1400 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP20b l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 1600 0 0 {name=l187 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 20 1570 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l189 sig_type=std_logic lab=bx2_n}
C {lab_pin.sym} 20 1600 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MN21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1600 0 0 {name=l191 sig_type=std_logic lab=bx2_n}
C {lab_pin.sym} 320 1570 0 1 {name=l192 sig_type=std_logic lab=bx2}
C {lab_pin.sym} 320 1630 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1600 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MP21 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1600 0 0 {name=l195 sig_type=std_logic lab=bx2_n}
C {lab_pin.sym} 620 1570 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1630 0 1 {name=l197 sig_type=std_logic lab=bx2}
C {lab_pin.sym} 620 1600 0 1 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MN22a l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 1600 0 0 {name=l199 sig_type=std_logic lab=charge}
C {lab_pin.sym} 920 1570 0 1 {name=l200 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 920 1630 0 1 {name=l201 sig_type=std_logic lab=x22}
C {lab_pin.sym} 920 1600 0 1 {name=l202 sig_type=std_logic lab=vss}
T {drives the p reference switch, scaled with it} 940 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MN22b l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1600 0 0 {name=l203 sig_type=std_logic lab=bx2}
C {lab_pin.sym} 1220 1570 0 1 {name=l204 sig_type=std_logic lab=x22}
C {lab_pin.sym} 1220 1630 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1600 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1600 0 0 {name=MP22a l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 1600 0 0 {name=l207 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1520 1570 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1630 0 1 {name=l209 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 1520 1600 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP22b l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 1800 0 0 {name=l211 sig_type=std_logic lab=bx2}
C {lab_pin.sym} 20 1770 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l213 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 20 1800 0 1 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MN23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 1800 0 0 {name=l215 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 320 1770 0 1 {name=l216 sig_type=std_logic lab=en2}
C {lab_pin.sym} 320 1830 0 1 {name=l217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1800 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MP23 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1800 0 0 {name=l219 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 620 1770 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1830 0 1 {name=l221 sig_type=std_logic lab=en2}
C {lab_pin.sym} 620 1800 0 1 {name=l222 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MN24a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 1800 0 0 {name=l223 sig_type=std_logic lab=charge}
C {lab_pin.sym} 920 1770 0 1 {name=l224 sig_type=std_logic lab=vcm2_n}
C {lab_pin.sym} 920 1830 0 1 {name=l225 sig_type=std_logic lab=x24}
C {lab_pin.sym} 920 1800 0 1 {name=l226 sig_type=std_logic lab=vss}
T {vcm while held or not enabled, sized for a fast edge at the switch} 940 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN24b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 1800 0 0 {name=l227 sig_type=std_logic lab=bx2_n}
C {lab_pin.sym} 1220 1770 0 1 {name=l228 sig_type=std_logic lab=x24}
C {lab_pin.sym} 1220 1830 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MN24c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 1800 0 0 {name=l231 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 1770 0 1 {name=l232 sig_type=std_logic lab=vcm2_n}
C {lab_pin.sym} 1520 1830 0 1 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP24a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 2000 0 0 {name=l235 sig_type=std_logic lab=charge}
C {lab_pin.sym} 20 1970 0 1 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l237 sig_type=std_logic lab=y24}
C {lab_pin.sym} 20 2000 0 1 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2000 0 0 {name=MP24b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 2000 0 0 {name=l239 sig_type=std_logic lab=bx2_n}
C {lab_pin.sym} 320 1970 0 1 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 2030 0 1 {name=l241 sig_type=std_logic lab=y24}
C {lab_pin.sym} 320 2000 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MP24c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 2000 0 0 {name=l243 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 1970 0 1 {name=l244 sig_type=std_logic lab=y24}
C {lab_pin.sym} 620 2030 0 1 {name=l245 sig_type=std_logic lab=vcm2_n}
C {lab_pin.sym} 620 2000 0 1 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2000 0 0 {name=MN25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 2000 0 0 {name=l247 sig_type=std_logic lab=vcm2_n}
C {lab_pin.sym} 920 1970 0 1 {name=l248 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 920 2030 0 1 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2000 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MP25 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 2000 0 0 {name=l251 sig_type=std_logic lab=vcm2_n}
C {lab_pin.sym} 1220 1970 0 1 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2030 0 1 {name=l253 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 1220 2000 0 1 {name=l254 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=MN210 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 2000 0 0 {name=l255 sig_type=std_logic lab=en2}
C {lab_pin.sym} 1520 1970 0 1 {name=l256 sig_type=std_logic lab=en2_late}
C {lab_pin.sym} 1520 2030 0 1 {name=l257 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2000 0 1 {name=l258 sig_type=std_logic lab=vss}
T {late complements, so each n dummy closes after its switch opens} 1540 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MP210 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 2200 0 0 {name=l259 sig_type=std_logic lab=en2}
C {lab_pin.sym} 20 2170 0 1 {name=l260 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l261 sig_type=std_logic lab=en2_late}
C {lab_pin.sym} 20 2200 0 1 {name=l262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=MN211 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 2200 0 0 {name=l263 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 320 2170 0 1 {name=l264 sig_type=std_logic lab=vcm2_late}
C {lab_pin.sym} 320 2230 0 1 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2200 0 1 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=MP211 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 2200 0 0 {name=l267 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 620 2170 0 1 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2230 0 1 {name=l269 sig_type=std_logic lab=vcm2_late}
C {lab_pin.sym} 620 2200 0 1 {name=l270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=MN26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 2200 0 0 {name=l271 sig_type=std_logic lab=en2}
C {lab_pin.sym} 920 2170 0 1 {name=l272 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 920 2230 0 1 {name=l273 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 920 2200 0 1 {name=l274 sig_type=std_logic lab=vss}
T {reference switch, far from vcm so both corners drive it hard} 940 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=MP26 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 2200 0 0 {name=l275 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 1220 2170 0 1 {name=l276 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 1220 2230 0 1 {name=l277 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1220 2200 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {p half passes vrefp} 1240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=MN27 l=0.13u w=0.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.0782p ad=0.0782p ps=1.14u pd=1.14u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1480 2200 0 0 {name=l279 sig_type=std_logic lab=en2_late}
C {lab_pin.sym} 1520 2170 0 1 {name=l280 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1520 2230 0 1 {name=l281 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1520 2200 0 1 {name=l282 sig_type=std_logic lab=vss}
T {dummy, trimmed for zero charge at vrefn} 1540 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP27 l=0.13u w=0.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.2278p ad=0.2278p ps=2.02u pd=2.02u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -20 2400 0 0 {name=l283 sig_type=std_logic lab=en2}
C {lab_pin.sym} 20 2370 0 1 {name=l284 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 20 2430 0 1 {name=l285 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 20 2400 0 1 {name=l286 sig_type=std_logic lab=vdd}
T {dummy, trimmed for zero charge at vrefp} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MN28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 280 2400 0 0 {name=l287 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 320 2370 0 1 {name=l288 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 320 2430 0 1 {name=l289 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 2400 0 1 {name=l290 sig_type=std_logic lab=vss}
T {vcm switch; near vcm at ss_cold it is too slow, an open item} 340 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MP28 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 2400 0 0 {name=l291 sig_type=std_logic lab=vcm2_n}
C {lab_pin.sym} 620 2370 0 1 {name=l292 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 2430 0 1 {name=l293 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 620 2400 0 1 {name=l294 sig_type=std_logic lab=vdd}
T {p half helps at ss_cold} 640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=MN29 l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2108p ad=0.2108p ps=1.92u pd=1.92u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 880 2400 0 0 {name=l295 sig_type=std_logic lab=vcm2_late}
C {lab_pin.sym} 920 2370 0 1 {name=l296 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 920 2430 0 1 {name=l297 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 920 2400 0 1 {name=l298 sig_type=std_logic lab=vss}
T {dummy, trimmed for zero charge at tt and ff_hot} 940 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MP29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1180 2400 0 0 {name=l299 sig_type=std_logic lab=vcm2}
C {lab_pin.sym} 1220 2370 0 1 {name=l300 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1220 2430 0 1 {name=l301 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1220 2400 0 1 {name=l302 sig_type=std_logic lab=vdd}
T {half-width dummy, antiphase} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2400 0 0 {name=XC2a model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l303 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 1500 2430 0 0 {name=l304 sig_type=std_logic lab=vss}
T {cw 12.2 fF} 1540 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=XC2b model=cap_cmim w=2.8e-6 l=2.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l305 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 0 2630 0 0 {name=l306 sig_type=std_logic lab=vss}
T {second unit, c2 = 2 cw} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2600 0 0 {name=XW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2570 0 0 {name=l307 sig_type=std_logic lab=dac2}
C {lab_pin.sym} 300 2630 0 0 {name=l308 sig_type=std_logic lab=vss}
T {wire load} 340 2640 0 0 0.2 0.2 {}

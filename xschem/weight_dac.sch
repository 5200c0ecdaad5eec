v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -220 0 0 {name=p0 lab=bit0}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=bit1}
C {ipin.sym} 0 -100 0 0 {name=p2 lab=sign}
C {ipin.sym} 0 -200 0 0 {name=p3 lab=xbit}
C {ipin.sym} 0 -120 0 0 {name=p4 lab=xsign}
C {ipin.sym} 0 -180 0 0 {name=p5 lab=charge}
C {ipin.sym} 0 -240 0 0 {name=p6 lab=hold_b}
C {ipin.sym} 0 -280 0 0 {name=p7 lab=hold_bn}
C {iopin.sym} 0 -140 0 0 {name=p8 lab=vrefp}
C {iopin.sym} 0 -160 0 0 {name=p9 lab=vrefn}
C {iopin.sym} 0 -260 0 0 {name=p10 lab=vcm}
C {iopin.sym} 9840 -600 0 0 {name=p11 lab=dac1}
C {iopin.sym} 9840 -620 0 0 {name=p12 lab=dac2}
C {iopin.sym} 0 -660 0 0 {name=p13 lab=vdd}
C {iopin.sym} 0 160 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sign inverter} 170 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {sign inverter} 370 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {activation sign inverter} 570 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {activation sign inverter} 770 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {product sign, pass xor} 970 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {product sign, pass xor} 1170 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {product sign, pass xor} 1370 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {product sign, pass xor} 1570 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.7p ad=1.7p ps=10.68u pd=10.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {vsel to vrefp, settles 58 fF at ss_cold} 1770 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN5 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.85p ad=0.85p ps=5.68u pd=5.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {vsel to vrefn, settles 58 fF at ss_cold} 1970 66 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=XW0 model=cparasitic C=1f spiceprefix=X}
T {vsel wire} 2170 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN10a l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand of charge, xbit, bit} 2370 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MN10b l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand stack} 2570 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN10c l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.306p ad=0.306p ps=2.48u pd=2.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand stack} 2770 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MP10a l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand} 2970 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP10b l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand} 3170 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 0 0 0 {name=MP10c l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand} 3370 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MN11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable inverter} 3570 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MP11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable inverter} 3770 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {late copy for the n dummy} 3970 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=MP12 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {late copy for the n dummy} 4170 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable to vrefn, settles in 3 ns at ss_cold} 4370 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 0 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable to vrefp} 4570 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MN17 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.085p ad=0.085p ps=1.18u pd=1.18u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half-width dummy} 4770 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 0 0 0 {name=MP17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half-width dummy} 4970 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 0 0 0 {name=MN18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {hold to vcm, n alone: its source is vcm or lower, so vgs is 0.8 V or more} 5170 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 0 0 0 {name=MN19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half-width dummy on the antiphase boosted line} 5370 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 5600 0 0 0 {name=XC1a model=cap_cmim w=3.04e-6 l=3.04e-6 m=1 spiceprefix=X}
T {one cw unit} 5570 66 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 5800 0 0 0 {name=XW1 model=cparasitic C=1f spiceprefix=X}
T {dac1 wire} 5770 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 0 0 0 {name=MN20a l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand of charge, xbit, bit} 5970 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 0 0 0 {name=MN20b l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand stack} 6170 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 0 0 0 {name=MN20c l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.612p ad=0.612p ps=4.28u pd=4.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand stack} 6370 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 0 0 0 {name=MP20a l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand} 6570 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 0 0 0 {name=MP20b l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand} 6770 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 0 0 0 {name=MP20c l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable nand} 6970 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 0 0 0 {name=MN21 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable inverter} 7170 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 0 0 0 {name=MP21 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable inverter} 7370 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 0 0 0 {name=MN22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {late copy for the n dummy} 7570 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7800 0 0 0 {name=MP22 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.153p ad=0.153p ps=1.58u pd=1.58u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {late copy for the n dummy} 7770 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 0 0 0 {name=MN26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable to vrefn, settles in 3 ns at ss_cold} 7970 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8200 0 0 0 {name=MP26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {enable to vrefp} 8170 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 0 0 0 {name=MN27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half-width dummy} 8370 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8600 0 0 0 {name=MP27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half-width dummy} 8570 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 0 0 0 {name=MN28 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {hold to vcm, n alone: its source is vcm or lower, so vgs is 0.8 V or more} 8770 66 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 9000 0 0 0 {name=MN29 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {half-width dummy on the antiphase boosted line} 8970 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 9200 0 0 0 {name=XC2a model=cap_cmim w=3.04e-6 l=3.04e-6 m=1 spiceprefix=X}
T {one cw unit} 9170 66 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 9400 0 0 0 {name=XC2b model=cap_cmim w=3.04e-6 l=3.04e-6 m=1 spiceprefix=X}
T {one cw unit} 9370 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 9600 0 0 0 {name=XW2 model=cparasitic C=2f spiceprefix=X}
T {dac2 wire} 9570 66 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -320 0 0 {name=l_sign_n sig_type=std_logic lab=sign_n}
C {lab_pin.sym} 620 -340 0 0 {name=l_xsign_n sig_type=std_logic lab=xsign_n}
C {lab_pin.sym} 1020 -360 0 0 {name=l_product sig_type=std_logic lab=product}
C {lab_pin.sym} 1860 -380 0 0 {name=l_vsel sig_type=std_logic lab=vsel}
C {lab_pin.sym} 2420 -400 0 0 {name=l_en1_n sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 2460 -420 0 0 {name=l_x1a sig_type=std_logic lab=x1a}
C {lab_pin.sym} 2660 -440 0 0 {name=l_x1b sig_type=std_logic lab=x1b}
C {lab_pin.sym} 3620 -460 0 0 {name=l_en1 sig_type=std_logic lab=en1}
C {lab_pin.sym} 4020 -480 0 0 {name=l_en1_late sig_type=std_logic lab=en1_late}
C {lab_pin.sym} 6020 -500 0 0 {name=l_en2_n sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 6060 -520 0 0 {name=l_x2a sig_type=std_logic lab=x2a}
C {lab_pin.sym} 6260 -540 0 0 {name=l_x2b sig_type=std_logic lab=x2b}
C {lab_pin.sym} 7220 -560 0 0 {name=l_en2 sig_type=std_logic lab=en2}
C {lab_pin.sym} 7620 -580 0 0 {name=l_en2_late sig_type=std_logic lab=en2_late}
N 180 0 160 0 {}
N 160 0 160 -100 {}
N 220 -30 220 -320 {}
N 220 30 220 160 {}
N 220 0 240 0 {}
N 240 0 240 160 {}
N 380 0 360 0 {}
N 360 0 360 -100 {}
N 420 -30 420 -660 {}
N 420 30 420 50 {}
N 420 50 460 50 {}
N 460 50 460 -320 {}
N 420 0 440 0 {}
N 440 0 440 -660 {}
N 580 0 560 0 {}
N 560 0 560 -120 {}
N 620 -30 620 -340 {}
N 620 30 620 160 {}
N 620 0 640 0 {}
N 640 0 640 160 {}
N 780 0 760 0 {}
N 760 0 760 -120 {}
N 820 -30 820 -660 {}
N 820 30 820 50 {}
N 820 50 860 50 {}
N 860 50 860 -340 {}
N 820 0 840 0 {}
N 840 0 840 -660 {}
N 980 0 960 0 {}
N 960 0 960 -340 {}
N 1020 -30 1020 -360 {}
N 1020 30 1020 50 {}
N 1020 50 1060 50 {}
N 1060 50 1060 -100 {}
N 1020 0 1040 0 {}
N 1040 0 1040 160 {}
N 1180 0 1160 0 {}
N 1160 0 1160 -120 {}
N 1220 -30 1220 -100 {}
N 1220 30 1220 50 {}
N 1220 50 1260 50 {}
N 1260 50 1260 -360 {}
N 1220 0 1240 0 {}
N 1240 0 1240 -660 {}
N 1380 0 1360 0 {}
N 1360 0 1360 -120 {}
N 1420 -30 1420 -360 {}
N 1420 30 1420 50 {}
N 1420 50 1460 50 {}
N 1460 50 1460 -320 {}
N 1420 0 1440 0 {}
N 1440 0 1440 160 {}
N 1580 0 1560 0 {}
N 1560 0 1560 -340 {}
N 1620 -30 1620 -320 {}
N 1620 30 1620 50 {}
N 1620 50 1660 50 {}
N 1660 50 1660 -360 {}
N 1620 0 1640 0 {}
N 1640 0 1640 -660 {}
N 1780 0 1760 0 {}
N 1760 0 1760 -360 {}
N 1820 -30 1820 -140 {}
N 1820 30 1820 50 {}
N 1820 50 1860 50 {}
N 1860 50 1860 -380 {}
N 1820 0 1840 0 {}
N 1840 0 1840 -660 {}
N 1980 0 1960 0 {}
N 1960 0 1960 -360 {}
N 2020 -30 2020 -380 {}
N 2020 30 2020 50 {}
N 2020 50 2060 50 {}
N 2060 50 2060 -160 {}
N 2020 0 2040 0 {}
N 2040 0 2040 160 {}
N 2200 -30 2200 -380 {}
N 2200 30 2200 160 {}
N 2380 0 2360 0 {}
N 2360 0 2360 -180 {}
N 2420 -30 2420 -400 {}
N 2420 30 2420 50 {}
N 2420 50 2460 50 {}
N 2460 50 2460 -420 {}
N 2420 0 2440 0 {}
N 2440 0 2440 160 {}
N 2580 0 2560 0 {}
N 2560 0 2560 -200 {}
N 2620 -30 2620 -420 {}
N 2620 30 2620 50 {}
N 2620 50 2660 50 {}
N 2660 50 2660 -440 {}
N 2620 0 2640 0 {}
N 2640 0 2640 160 {}
N 2780 0 2760 0 {}
N 2760 0 2760 -220 {}
N 2820 -30 2820 -440 {}
N 2820 30 2820 160 {}
N 2820 0 2840 0 {}
N 2840 0 2840 160 {}
N 2980 0 2960 0 {}
N 2960 0 2960 -180 {}
N 3020 -30 3020 -660 {}
N 3020 30 3020 50 {}
N 3020 50 3060 50 {}
N 3060 50 3060 -400 {}
N 3020 0 3040 0 {}
N 3040 0 3040 -660 {}
N 3180 0 3160 0 {}
N 3160 0 3160 -200 {}
N 3220 -30 3220 -660 {}
N 3220 30 3220 50 {}
N 3220 50 3260 50 {}
N 3260 50 3260 -400 {}
N 3220 0 3240 0 {}
N 3240 0 3240 -660 {}
N 3380 0 3360 0 {}
N 3360 0 3360 -220 {}
N 3420 -30 3420 -660 {}
N 3420 30 3420 50 {}
N 3420 50 3460 50 {}
N 3460 50 3460 -400 {}
N 3420 0 3440 0 {}
N 3440 0 3440 -660 {}
N 3580 0 3560 0 {}
N 3560 0 3560 -400 {}
N 3620 -30 3620 -460 {}
N 3620 30 3620 160 {}
N 3620 0 3640 0 {}
N 3640 0 3640 160 {}
N 3780 0 3760 0 {}
N 3760 0 3760 -400 {}
N 3820 -30 3820 -660 {}
N 3820 30 3820 50 {}
N 3820 50 3860 50 {}
N 3860 50 3860 -460 {}
N 3820 0 3840 0 {}
N 3840 0 3840 -660 {}
N 3980 0 3960 0 {}
N 3960 0 3960 -460 {}
N 4020 -30 4020 -480 {}
N 4020 30 4020 160 {}
N 4020 0 4040 0 {}
N 4040 0 4040 160 {}
N 4180 0 4160 0 {}
N 4160 0 4160 -460 {}
N 4220 -30 4220 -660 {}
N 4220 30 4220 50 {}
N 4220 50 4260 50 {}
N 4260 50 4260 -480 {}
N 4220 0 4240 0 {}
N 4240 0 4240 -660 {}
N 4380 0 4360 0 {}
N 4360 0 4360 -460 {}
N 4420 -30 4420 -600 {}
N 4420 30 4420 50 {}
N 4420 50 4460 50 {}
N 4460 50 4460 -380 {}
N 4420 0 4440 0 {}
N 4440 0 4440 160 {}
N 4580 0 4560 0 {}
N 4560 0 4560 -400 {}
N 4620 -30 4620 -380 {}
N 4620 30 4620 50 {}
N 4620 50 4660 50 {}
N 4660 50 4660 -600 {}
N 4620 0 4640 0 {}
N 4640 0 4640 -660 {}
N 4780 0 4760 0 {}
N 4760 0 4760 -480 {}
N 4820 -30 4820 -600 {}
N 4820 30 4820 50 {}
N 4820 50 4860 50 {}
N 4860 50 4860 -600 {}
N 4820 0 4840 0 {}
N 4840 0 4840 160 {}
N 4980 0 4960 0 {}
N 4960 0 4960 -460 {}
N 5020 -30 5020 -600 {}
N 5020 30 5020 50 {}
N 5020 50 5060 50 {}
N 5060 50 5060 -600 {}
N 5020 0 5040 0 {}
N 5040 0 5040 -660 {}
N 5180 0 5160 0 {}
N 5160 0 5160 -240 {}
N 5220 -30 5220 -600 {}
N 5220 30 5220 50 {}
N 5220 50 5260 50 {}
N 5260 50 5260 -260 {}
N 5220 0 5240 0 {}
N 5240 0 5240 160 {}
N 5380 0 5360 0 {}
N 5360 0 5360 -280 {}
N 5420 -30 5420 -600 {}
N 5420 30 5420 50 {}
N 5420 50 5460 50 {}
N 5460 50 5460 -600 {}
N 5420 0 5440 0 {}
N 5440 0 5440 160 {}
N 5600 -30 5600 -600 {}
N 5600 30 5600 160 {}
N 5800 -30 5800 -600 {}
N 5800 30 5800 160 {}
N 5980 0 5960 0 {}
N 5960 0 5960 -180 {}
N 6020 -30 6020 -500 {}
N 6020 30 6020 50 {}
N 6020 50 6060 50 {}
N 6060 50 6060 -520 {}
N 6020 0 6040 0 {}
N 6040 0 6040 160 {}
N 6180 0 6160 0 {}
N 6160 0 6160 -200 {}
N 6220 -30 6220 -520 {}
N 6220 30 6220 50 {}
N 6220 50 6260 50 {}
N 6260 50 6260 -540 {}
N 6220 0 6240 0 {}
N 6240 0 6240 160 {}
N 6380 0 6360 0 {}
N 6360 0 6360 -300 {}
N 6420 -30 6420 -540 {}
N 6420 30 6420 160 {}
N 6420 0 6440 0 {}
N 6440 0 6440 160 {}
N 6580 0 6560 0 {}
N 6560 0 6560 -180 {}
N 6620 -30 6620 -660 {}
N 6620 30 6620 50 {}
N 6620 50 6660 50 {}
N 6660 50 6660 -500 {}
N 6620 0 6640 0 {}
N 6640 0 6640 -660 {}
N 6780 0 6760 0 {}
N 6760 0 6760 -200 {}
N 6820 -30 6820 -660 {}
N 6820 30 6820 50 {}
N 6820 50 6860 50 {}
N 6860 50 6860 -500 {}
N 6820 0 6840 0 {}
N 6840 0 6840 -660 {}
N 6980 0 6960 0 {}
N 6960 0 6960 -300 {}
N 7020 -30 7020 -660 {}
N 7020 30 7020 50 {}
N 7020 50 7060 50 {}
N 7060 50 7060 -500 {}
N 7020 0 7040 0 {}
N 7040 0 7040 -660 {}
N 7180 0 7160 0 {}
N 7160 0 7160 -500 {}
N 7220 -30 7220 -560 {}
N 7220 30 7220 160 {}
N 7220 0 7240 0 {}
N 7240 0 7240 160 {}
N 7380 0 7360 0 {}
N 7360 0 7360 -500 {}
N 7420 -30 7420 -660 {}
N 7420 30 7420 50 {}
N 7420 50 7460 50 {}
N 7460 50 7460 -560 {}
N 7420 0 7440 0 {}
N 7440 0 7440 -660 {}
N 7580 0 7560 0 {}
N 7560 0 7560 -560 {}
N 7620 -30 7620 -580 {}
N 7620 30 7620 160 {}
N 7620 0 7640 0 {}
N 7640 0 7640 160 {}
N 7780 0 7760 0 {}
N 7760 0 7760 -560 {}
N 7820 -30 7820 -660 {}
N 7820 30 7820 50 {}
N 7820 50 7860 50 {}
N 7860 50 7860 -580 {}
N 7820 0 7840 0 {}
N 7840 0 7840 -660 {}
N 7980 0 7960 0 {}
N 7960 0 7960 -560 {}
N 8020 -30 8020 -620 {}
N 8020 30 8020 50 {}
N 8020 50 8060 50 {}
N 8060 50 8060 -380 {}
N 8020 0 8040 0 {}
N 8040 0 8040 160 {}
N 8180 0 8160 0 {}
N 8160 0 8160 -500 {}
N 8220 -30 8220 -380 {}
N 8220 30 8220 50 {}
N 8220 50 8260 50 {}
N 8260 50 8260 -620 {}
N 8220 0 8240 0 {}
N 8240 0 8240 -660 {}
N 8380 0 8360 0 {}
N 8360 0 8360 -580 {}
N 8420 -30 8420 -620 {}
N 8420 30 8420 50 {}
N 8420 50 8460 50 {}
N 8460 50 8460 -620 {}
N 8420 0 8440 0 {}
N 8440 0 8440 160 {}
N 8580 0 8560 0 {}
N 8560 0 8560 -560 {}
N 8620 -30 8620 -620 {}
N 8620 30 8620 50 {}
N 8620 50 8660 50 {}
N 8660 50 8660 -620 {}
N 8620 0 8640 0 {}
N 8640 0 8640 -660 {}
N 8780 0 8760 0 {}
N 8760 0 8760 -240 {}
N 8820 -30 8820 -620 {}
N 8820 30 8820 50 {}
N 8820 50 8860 50 {}
N 8860 50 8860 -260 {}
N 8820 0 8840 0 {}
N 8840 0 8840 160 {}
N 8980 0 8960 0 {}
N 8960 0 8960 -280 {}
N 9020 -30 9020 -620 {}
N 9020 30 9020 50 {}
N 9020 50 9060 50 {}
N 9060 50 9060 -620 {}
N 9020 0 9040 0 {}
N 9040 0 9040 160 {}
N 9200 -30 9200 -620 {}
N 9200 30 9200 160 {}
N 9400 -30 9400 -620 {}
N 9400 30 9400 160 {}
N 9600 -30 9600 -620 {}
N 9600 30 9600 160 {}
N 0 -100 1220 -100 {}
N 0 -120 1360 -120 {}
N 0 -140 1820 -140 {}
N 0 -160 2060 -160 {}
N 0 -180 6560 -180 {}
N 0 -200 6760 -200 {}
N 0 -220 3360 -220 {}
N 0 -240 8760 -240 {}
N 0 -260 8860 -260 {}
N 0 -280 8960 -280 {}
N 0 -300 6960 -300 {}
N 220 -320 1620 -320 {}
N 620 -340 1560 -340 {}
N 1020 -360 1960 -360 {}
N 1860 -380 8220 -380 {}
N 2420 -400 4560 -400 {}
N 2460 -420 2620 -420 {}
N 2660 -440 2820 -440 {}
N 3620 -460 4960 -460 {}
N 4020 -480 4760 -480 {}
N 6020 -500 8160 -500 {}
N 6060 -520 6220 -520 {}
N 6260 -540 6420 -540 {}
N 7220 -560 8560 -560 {}
N 7620 -580 8360 -580 {}
N 4420 -600 9840 -600 {}
N 8020 -620 9840 -620 {}
N 0 -660 8640 -660 {}
N 0 160 9600 160 {}
T {generated by xschem/draw/leaves.py} 0 -720 0 0 0.25 0.25 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1500 0 0 0 {name=p0 lab=clk}
C {ipin.sym} -1500 -800 0 0 {name=p1 lab=vrefp}
C {ipin.sym} -1500 -600 0 0 {name=p2 lab=vcm}
C {iopin.sym} -1500 -1000 0 0 {name=p3 lab=vrefn}
C {opin.sym} 1500 -740 0 0 {name=p4 lab=vbst}
C {iopin.sym} -1500 -1040 0 0 {name=p5 lab=vdda}
C {iopin.sym} -1500 -1080 0 0 {name=p6 lab=vddd}
C {iopin.sym} -1500 1000 0 0 {name=p7 lab=vss}
N -1500 -1000 -1440 -1000 {lab=}
C {lab_pin.sym} -1440 -1000 0 1 {name=l1 sig_type=std_logic lab=vrefn}
N -1500 -1040 -1440 -1040 {lab=}
C {lab_pin.sym} -1440 -1040 0 1 {name=l2 sig_type=std_logic lab=vdda}
N -1500 -1080 -1440 -1080 {lab=}
C {lab_pin.sym} -1440 -1080 0 1 {name=l3 sig_type=std_logic lab=vddd}
N -1500 1000 -1440 1000 {lab=}
C {lab_pin.sym} -1440 1000 0 1 {name=l4 sig_type=std_logic lab=vss}
T {vdda is a port for the column; no device of the stacker uses it, and vrefn only biases two start cascodes} -1500 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1300 -770 0 0 {name=RP w=40u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 ohm: with the 2.4 pF it takes the refill pulses, and its drop costs vbst 2 mV} -1275 -780 0 0 0.2 0.2 {}
N -1500 -800 -1300 -800 {lab=}
N -1300 -740 -1300 -720 {lab=}
N -1300 -720 -1200 -720 {lab=}
C {sg13g2_pr/cap_cmim.sym} -1200 -690 0 0 {name=CP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {2.4 pF} -1175 -700 0 0 0.2 0.2 {}
N -1200 -660 -1200 -640 {lab=}
C {lab_pin.sym} -1200 -640 0 0 {name=l5 sig_type=std_logic lab=vss}
N -1200 -720 -1120 -720 {lab=}
C {lab_pin.sym} -1120 -720 0 1 {name=l6 sig_type=std_logic lab=refp}
C {sg13g2_pr/rppd.sym} -1300 -570 0 0 {name=RC w=40u l=1.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 ohm} -1275 -580 0 0 0.2 0.2 {}
N -1500 -600 -1300 -600 {lab=}
N -1300 -540 -1300 -520 {lab=}
N -1300 -520 -1200 -520 {lab=}
C {sg13g2_pr/cap_cmim.sym} -1200 -490 0 0 {name=CC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
T {2.4 pF} -1175 -500 0 0 0.2 0.2 {}
N -1200 -460 -1200 -440 {lab=}
C {lab_pin.sym} -1200 -440 0 0 {name=l7 sig_type=std_logic lab=vss}
N -1200 -520 -1120 -520 {lab=}
C {lab_pin.sym} -1120 -520 0 1 {name=l8 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 -870 0 0 {name=MDP l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak, trips near cm = 0.4 V} -960 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -790 0 0 {name=MDN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {long: slow and quiet on cm} -960 -815 0 0 0.2 0.2 {}
N -980 -900 -980 -920 {lab=}
C {lab_pin.sym} -980 -920 0 0 {name=l9 sig_type=std_logic lab=refp}
N -980 -870 -950 -870 {lab=}
C {lab_pin.sym} -950 -870 0 1 {name=l10 sig_type=std_logic lab=refp}
N -980 -760 -980 -740 {lab=}
C {lab_pin.sym} -980 -740 0 0 {name=l11 sig_type=std_logic lab=vss}
N -980 -790 -950 -790 {lab=}
C {lab_pin.sym} -950 -790 0 1 {name=l12 sig_type=std_logic lab=vss}
N -1020 -870 -1020 -830 {lab=}
N -1020 -830 -1020 -790 {lab=}
N -1020 -830 -1060 -830 {lab=}
C {lab_pin.sym} -1060 -830 0 0 {name=l13 sig_type=std_logic lab=cm}
N -980 -840 -980 -830 {lab=}
N -980 -830 -980 -820 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} -860 -870 0 0 {name=MPW l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {start delay of about 10 ns} -820 -895 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -860 -790 0 0 {name=MNW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clears the delay at once} -820 -815 0 0 0.2 0.2 {}
N -840 -900 -840 -920 {lab=}
C {lab_pin.sym} -840 -920 0 0 {name=l14 sig_type=std_logic lab=vddd}
N -840 -870 -810 -870 {lab=}
C {lab_pin.sym} -810 -870 0 1 {name=l15 sig_type=std_logic lab=vddd}
N -840 -760 -840 -740 {lab=}
C {lab_pin.sym} -840 -740 0 0 {name=l16 sig_type=std_logic lab=vss}
N -840 -790 -810 -790 {lab=}
C {lab_pin.sym} -810 -790 0 1 {name=l17 sig_type=std_logic lab=vss}
N -880 -870 -880 -830 {lab=}
N -880 -830 -880 -790 {lab=}
N -980 -830 -930 -830 {lab=}
N -930 -830 -880 -830 {lab=}
C {lab_pin.sym} -930 -830 0 1 {name=l18 sig_type=std_logic lab=missing}
N -840 -840 -840 -830 {lab=}
N -840 -830 -840 -820 {lab=}
N -840 -830 -800 -830 {lab=}
N -800 -830 -760 -830 {lab=}
C {lab_pin.sym} -800 -830 0 1 {name=l19 sig_type=std_logic lab=wait}
C {sg13g2_pr/cap_cmim.sym} -760 -800 0 0 {name=CW model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {15 fF} -735 -810 0 0 0.2 0.2 {}
N -760 -770 -760 -750 {lab=}
C {lab_pin.sym} -760 -750 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -680 -830 0 0 {name=XENN VDD=vddd VSS=vss prefix=sg13g2_ }
T {slow input, one gate} -720 -785 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} -560 -830 0 0 {name=XEN VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the precharge and start gates} -600 -785 0 0 0.2 0.2 {}
N -760 -830 -720 -830 {lab=}
N -640 -830 -620 -830 {lab=}
N -620 -830 -600 -830 {lab=}
N -620 -830 -620 -790 {lab=}
C {lab_pin.sym} -620 -790 0 0 {name=l21 sig_type=std_logic lab=en_n}
N -520 -830 -460 -830 {lab=en}
N -460 -830 -460 -870 {lab=}
N -460 -870 -420 -870 {lab=}
C {lab_pin.sym} -460 -830 0 1 {name=l22 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -870 0 0 {name=PRE l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5p ad=8.5p ps=53.4u pd=53.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {holds vbst at refp until the pump runs; charges 10 pF in a few ns} -360 -895 0 0 0.2 0.2 {}
N -380 -900 -380 -920 {lab=}
C {lab_pin.sym} -380 -920 0 0 {name=l23 sig_type=std_logic lab=refp}
N -380 -840 -380 -820 {lab=}
C {lab_pin.sym} -380 -820 0 0 {name=l24 sig_type=std_logic lab=vbst}
N -380 -870 -350 -870 {lab=}
C {lab_pin.sym} -350 -870 0 1 {name=l25 sig_type=std_logic lab=vbst}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} -1300 0 0 0 {name=XDLY VDD=vddd VSS=vss prefix=sg13g2_ }
T {moves the transfers away from both clock edges} -1340 45 0 0 0.2 0.2 {}
N -1500 0 -1340 0 {lab=}
N -1260 0 -1230 0 {lab=}
C {lab_pin.sym} -1230 0 0 1 {name=l26 sig_type=std_logic lab=clk_d}
N -1230 0 -1230 -60 {lab=}
N -1230 -60 -1200 -60 {lab=}
N -1230 0 -1230 100 {lab=}
N -1230 100 -960 100 {lab=}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -1160 -60 0 0 {name=XCLKN VDD=vddd VSS=vss prefix=sg13g2_ }
T {light load} -1200 -15 0 0 0.2 0.2 {}
N -1120 -60 -1040 -60 {lab=}
N -1040 -60 -960 -60 {lab=}
C {lab_pin.sym} -1040 -60 0 1 {name=l27 sig_type=std_logic lab=clk_dn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -900 -40 0 0 {name=XP VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives four gates} -940 5 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -900 120 0 0 {name=XQ VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives four gates} -940 165 0 0 0.2 0.2 {}
N -960 -20 -980 -20 {lab=}
C {lab_pin.sym} -980 -20 0 0 {name=l28 sig_type=std_logic lab=qd}
N -960 140 -980 140 {lab=}
C {lab_pin.sym} -980 140 0 0 {name=l29 sig_type=std_logic lab=pd}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -720 -40 0 0 {name=XPD VDD=vddd VSS=vss prefix=sg13g2_ }
T {gap of about 0.2 ns} -760 5 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -720 120 0 0 {name=XQD VDD=vddd VSS=vss prefix=sg13g2_ }
T {gap} -760 165 0 0 0.2 0.2 {}
N -840 -40 -800 -40 {lab=}
N -800 -40 -760 -40 {lab=}
N -800 -40 -800 -80 {lab=}
C {lab_pin.sym} -800 -80 0 0 {name=l30 sig_type=std_logic lab=p}
N -840 120 -800 120 {lab=}
N -800 120 -760 120 {lab=}
N -800 120 -800 160 {lab=}
C {lab_pin.sym} -800 160 0 0 {name=l31 sig_type=std_logic lab=q}
N -680 -40 -640 -40 {lab=}
C {lab_pin.sym} -640 -40 0 1 {name=l32 sig_type=std_logic lab=pd}
N -680 120 -640 120 {lab=}
C {lab_pin.sym} -640 120 0 1 {name=l33 sig_type=std_logic lab=qd}
T {generated by xschem/draw/boost_rail.py} -1500 -1180 0 0 0.2 0.2 {}
T {cap a charges while p and lifts while q; cap b the other way; both charge while en is low} -500 -1140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -400 -420 0 0 {name=XCNA VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 40 um start p} -440 -375 0 0 0.2 0.2 {}
N -460 -440 -480 -440 {lab=}
C {lab_pin.sym} -480 -440 0 0 {name=l34 sig_type=std_logic lab=p}
N -460 -400 -480 -400 {lab=}
C {lab_pin.sym} -480 -400 0 0 {name=l35 sig_type=std_logic lab=en_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -240 -380 0 0 {name=XCA VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 6.4 um kick} -280 -335 0 0 0.2 0.2 {}
N -340 -420 -300 -420 {lab=}
N -300 -420 -300 -380 {lab=}
N -300 -380 -280 -380 {lab=}
N -300 -420 -300 -460 {lab=}
C {lab_pin.sym} -300 -460 0 1 {name=l36 sig_type=std_logic lab=charge_n_a}
N -200 -380 -160 -380 {lab=}
C {lab_pin.sym} -160 -380 0 1 {name=l37 sig_type=std_logic lab=charge_a}
C {sg13g2_stdcells/sg13g2_and3_1.sym} -400 -280 0 0 {name=XAA VDD=vddd VSS=vss prefix=sg13g2_ }
T {switch to refp closes last} -440 -235 0 0 0.2 0.2 {}
N -460 -320 -480 -320 {lab=}
C {lab_pin.sym} -480 -320 0 0 {name=l38 sig_type=std_logic lab=p}
N -460 -280 -480 -280 {lab=}
C {lab_pin.sym} -480 -280 0 0 {name=l39 sig_type=std_logic lab=pd}
N -460 -240 -480 -240 {lab=}
C {lab_pin.sym} -480 -240 0 0 {name=l40 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -240 -280 0 0 {name=XS1GA VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 30 um switch} -280 -235 0 0 0.2 0.2 {}
N -340 -280 -310 -280 {lab=}
N -310 -280 -280 -280 {lab=}
C {lab_pin.sym} -310 -280 0 1 {name=l41 sig_type=std_logic lab=s1on_a}
N -200 -280 -160 -280 {lab=}
C {lab_pin.sym} -160 -280 0 1 {name=l42 sig_type=std_logic lab=s1g_a}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 -160 0 0 {name=XLNA VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 15 um lift switch} -440 -115 0 0 0.2 0.2 {}
N -460 -180 -480 -180 {lab=}
C {lab_pin.sym} -480 -180 0 0 {name=l43 sig_type=std_logic lab=q}
N -460 -140 -480 -140 {lab=}
C {lab_pin.sym} -480 -140 0 0 {name=l44 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -240 -160 0 0 {name=XKA VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 7.9 um kick} -280 -115 0 0 0.2 0.2 {}
N -340 -160 -300 -160 {lab=}
N -300 -160 -280 -160 {lab=}
N -300 -160 -300 -120 {lab=}
C {lab_pin.sym} -300 -120 0 1 {name=l45 sig_type=std_logic lab=lift_n_a}
N -200 -160 -160 -160 {lab=}
C {lab_pin.sym} -160 -160 0 1 {name=l46 sig_type=std_logic lab=kick_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -560 0 0 {name=S1A l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=6.8p ps=42.72u pd=42.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {three eighths of the width of a full refill at ss_cold: vbst 10 mV lower there, 5 um fingers} 340 -585 0 0 0.2 0.2 {}
N 320 -590 320 -610 {lab=}
C {lab_pin.sym} 320 -610 0 0 {name=l47 sig_type=std_logic lab=refp}
N 280 -560 240 -560 {lab=}
C {lab_pin.sym} 240 -560 0 0 {name=l48 sig_type=std_logic lab=s1g_a}
N 320 -560 350 -560 {lab=}
C {lab_pin.sym} 350 -560 0 1 {name=l49 sig_type=std_logic lab=vbst}
C {sg13g2_pr/cap_cmim.sym} 320 -400 0 0 {name=CFA model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
T {flying, 4 pF: 75 fC a transfer for 19 mV} 345 -410 0 0 0.2 0.2 {}
N 320 -530 320 -480 {lab=}
N 320 -480 320 -430 {lab=}
N 320 -480 720 -480 {lab=top_a}
C {lab_pin.sym} 320 -480 0 0 {name=l50 sig_type=std_logic lab=top_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -510 0 0 {name=S4A l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.896p ad=4.896p ps=30.84u pd=30.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output, 0.7 V of drive at ss_cold, 24 um} 740 -535 0 0 0.2 0.2 {}
N 720 -540 780 -540 {lab=}
C {lab_pin.sym} 780 -540 0 1 {name=l51 sig_type=std_logic lab=vbst}
N 720 -510 750 -510 {lab=}
C {lab_pin.sym} 750 -510 0 1 {name=l52 sig_type=std_logic lab=vbst}
N 680 -510 640 -510 {lab=}
N 640 -510 640 -620 {lab=}
C {sg13g2_pr/cap_cmim.sym} 560 -590 0 0 {name=K4A model=cap_cmim w=7.9e-6 l=7.9e-6 m=1 spiceprefix=X}
T {kick 0.65 vddd, so 1.25 V across the output switch at start-up, ff_hot} 585 -600 0 0 0.2 0.2 {}
N 560 -560 520 -560 {lab=}
C {lab_pin.sym} 520 -560 0 0 {name=l53 sig_type=std_logic lab=kick_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -680 0 0 {name=R4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {restore to vbst while the other side lifts} 480 -705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -680 0 0 {name=I4A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {start at vbst} 780 -705 0 0 0.2 0.2 {}
N 460 -650 460 -620 {lab=}
N 460 -620 560 -620 {lab=}
N 560 -620 640 -620 {lab=}
N 640 -620 760 -620 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -620 0 0 {name=G4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode at vrefn: the start switch keeps its drain above 0.6 V while the kick takes gout below ground at start-up} 920 -645 0 0 0.2 0.2 {}
N 760 -650 900 -650 {lab=start_a}
C {lab_pin.sym} 830 -650 0 1 {name=l54 sig_type=std_logic lab=start_a}
N 900 -590 900 -570 {lab=}
N 900 -570 800 -570 {lab=}
N 800 -570 800 -620 {lab=}
N 800 -620 760 -620 {lab=}
N 860 -620 840 -620 {lab=}
C {lab_pin.sym} 840 -620 0 0 {name=l55 sig_type=std_logic lab=vrefn}
N 900 -620 930 -620 {lab=}
C {lab_pin.sym} 930 -620 0 1 {name=l56 sig_type=std_logic lab=vbst}
C {lab_pin.sym} 640 -620 0 1 {name=l57 sig_type=std_logic lab=gout_a}
N 420 -680 380 -680 {lab=}
C {lab_pin.sym} 380 -680 0 0 {name=l58 sig_type=std_logic lab=gout_b}
N 720 -680 680 -680 {lab=}
C {lab_pin.sym} 680 -680 0 0 {name=l59 sig_type=std_logic lab=en}
N 460 -680 490 -680 {lab=}
C {lab_pin.sym} 490 -680 0 1 {name=l60 sig_type=std_logic lab=vbst}
N 760 -680 790 -680 {lab=}
C {lab_pin.sym} 790 -680 0 1 {name=l61 sig_type=std_logic lab=vbst}
N 460 -710 460 -740 {lab=}
N 760 -710 760 -740 {lab=}
N 460 -740 760 -740 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=S2A l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1p ad=5.1p ps=32.04u pd=32.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {to cm, gated at vbst: 0.75 V of drive at ss_cold once running} 340 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=S2PA l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5p ad=8.5p ps=53.4u pd=53.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {starts the pump: near vbst = vrefp it alone takes the bottom plate to cm, so it sets the start at ss_cold} 500 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -300 0 0 {name=S3A l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=21.36u pd=21.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {lift to refp} 660 -325 0 0 0.2 0.2 {}
N 320 -370 320 -350 {lab=}
N 320 -350 320 -330 {lab=}
N 320 -350 480 -350 {lab=}
N 480 -350 480 -330 {lab=}
N 480 -350 640 -350 {lab=}
N 640 -350 640 -330 {lab=}
C {lab_pin.sym} 320 -350 0 0 {name=l62 sig_type=std_logic lab=bottom_a}
N 320 -270 320 -250 {lab=}
N 320 -250 480 -250 {lab=}
N 480 -250 480 -270 {lab=}
N 320 -250 320 -230 {lab=}
C {lab_pin.sym} 320 -230 0 0 {name=l63 sig_type=std_logic lab=cm}
N 640 -270 640 -250 {lab=}
C {lab_pin.sym} 640 -250 0 0 {name=l64 sig_type=std_logic lab=refp}
N 320 -300 350 -300 {lab=}
C {lab_pin.sym} 350 -300 0 1 {name=l65 sig_type=std_logic lab=vss}
N 480 -300 510 -300 {lab=}
C {lab_pin.sym} 510 -300 0 1 {name=l66 sig_type=std_logic lab=vddd}
N 640 -300 670 -300 {lab=}
C {lab_pin.sym} 670 -300 0 1 {name=l67 sig_type=std_logic lab=vddd}
N 440 -300 420 -300 {lab=}
C {lab_pin.sym} 420 -300 0 0 {name=l68 sig_type=std_logic lab=charge_n_a}
N 600 -300 580 -300 {lab=}
C {lab_pin.sym} 580 -300 0 0 {name=l69 sig_type=std_logic lab=lift_n_a}
C {sg13g2_pr/cap_cmim.sym} 200 -270 0 0 {name=K2A model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
T {kick of about 0.6 V: enough to open the switch, and little charge into cm} 225 -280 0 0 0.2 0.2 {}
N 200 -300 280 -300 {lab=}
N 200 -240 200 -220 {lab=}
C {lab_pin.sym} 200 -220 0 0 {name=l70 sig_type=std_logic lab=charge_a}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -380 0 0 {name=R2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {restore} 160 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -380 0 0 {name=I2A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {start} 60 -405 0 0 0.2 0.2 {}
N 140 -350 140 -300 {lab=}
N 140 -300 200 -300 {lab=}
N 40 -350 40 -300 {lab=}
N 40 -300 140 -300 {lab=}
C {lab_pin.sym} 140 -300 0 1 {name=l71 sig_type=std_logic lab=gcm_a}
N 100 -380 80 -380 {lab=}
C {lab_pin.sym} 80 -380 0 0 {name=l72 sig_type=std_logic lab=gout_b}
N 0 -380 -20 -380 {lab=}
C {lab_pin.sym} -20 -380 0 0 {name=l73 sig_type=std_logic lab=en}
N 140 -410 140 -430 {lab=}
C {lab_pin.sym} 140 -430 0 0 {name=l74 sig_type=std_logic lab=vbst}
N 140 -380 170 -380 {lab=}
C {lab_pin.sym} 170 -380 0 1 {name=l75 sig_type=std_logic lab=vbst}
N 40 -410 40 -430 {lab=}
C {lab_pin.sym} 40 -430 0 0 {name=l76 sig_type=std_logic lab=vbst}
N 40 -380 70 -380 {lab=}
C {lab_pin.sym} 70 -380 0 1 {name=l77 sig_type=std_logic lab=vbst}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} -400 380 0 0 {name=XCNB VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 40 um start p} -440 425 0 0 0.2 0.2 {}
N -460 360 -480 360 {lab=}
C {lab_pin.sym} -480 360 0 0 {name=l78 sig_type=std_logic lab=q}
N -460 400 -480 400 {lab=}
C {lab_pin.sym} -480 400 0 0 {name=l79 sig_type=std_logic lab=en_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -240 420 0 0 {name=XCB VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 6.4 um kick} -280 465 0 0 0.2 0.2 {}
N -340 380 -300 380 {lab=}
N -300 380 -300 420 {lab=}
N -300 420 -280 420 {lab=}
N -300 380 -300 340 {lab=}
C {lab_pin.sym} -300 340 0 1 {name=l80 sig_type=std_logic lab=charge_n_b}
N -200 420 -160 420 {lab=}
C {lab_pin.sym} -160 420 0 1 {name=l81 sig_type=std_logic lab=charge_b}
C {sg13g2_stdcells/sg13g2_and3_1.sym} -400 520 0 0 {name=XAB VDD=vddd VSS=vss prefix=sg13g2_ }
T {switch to refp closes last} -440 565 0 0 0.2 0.2 {}
N -460 480 -480 480 {lab=}
C {lab_pin.sym} -480 480 0 0 {name=l82 sig_type=std_logic lab=q}
N -460 520 -480 520 {lab=}
C {lab_pin.sym} -480 520 0 0 {name=l83 sig_type=std_logic lab=qd}
N -460 560 -480 560 {lab=}
C {lab_pin.sym} -480 560 0 0 {name=l84 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -240 520 0 0 {name=XS1GB VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 30 um switch} -280 565 0 0 0.2 0.2 {}
N -340 520 -310 520 {lab=}
N -310 520 -280 520 {lab=}
C {lab_pin.sym} -310 520 0 1 {name=l85 sig_type=std_logic lab=s1on_b}
N -200 520 -160 520 {lab=}
C {lab_pin.sym} -160 520 0 1 {name=l86 sig_type=std_logic lab=s1g_b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} -400 640 0 0 {name=XLNB VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 15 um lift switch} -440 685 0 0 0.2 0.2 {}
N -460 620 -480 620 {lab=}
C {lab_pin.sym} -480 620 0 0 {name=l87 sig_type=std_logic lab=p}
N -460 660 -480 660 {lab=}
C {lab_pin.sym} -480 660 0 0 {name=l88 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_buf_2.sym} -240 640 0 0 {name=XKB VDD=vddd VSS=vss prefix=sg13g2_ }
T {drives the 7.9 um kick} -280 685 0 0 0.2 0.2 {}
N -340 640 -300 640 {lab=}
N -300 640 -280 640 {lab=}
N -300 640 -300 680 {lab=}
C {lab_pin.sym} -300 680 0 1 {name=l89 sig_type=std_logic lab=lift_n_b}
N -200 640 -160 640 {lab=}
C {lab_pin.sym} -160 640 0 1 {name=l90 sig_type=std_logic lab=kick_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=S1B l=0.13u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=6.8p ad=6.8p ps=42.72u pd=42.72u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {three eighths of the width of a full refill at ss_cold: vbst 10 mV lower there, 5 um fingers} 340 215 0 0 0.2 0.2 {}
N 320 210 320 190 {lab=}
C {lab_pin.sym} 320 190 0 0 {name=l91 sig_type=std_logic lab=refp}
N 280 240 240 240 {lab=}
C {lab_pin.sym} 240 240 0 0 {name=l92 sig_type=std_logic lab=s1g_b}
N 320 240 350 240 {lab=}
C {lab_pin.sym} 350 240 0 1 {name=l93 sig_type=std_logic lab=vbst}
C {sg13g2_pr/cap_cmim.sym} 320 400 0 0 {name=CFB model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
T {flying, 4 pF: 75 fC a transfer for 19 mV} 345 390 0 0 0.2 0.2 {}
N 320 270 320 320 {lab=}
N 320 320 320 370 {lab=}
N 320 320 720 320 {lab=top_b}
C {lab_pin.sym} 320 320 0 0 {name=l94 sig_type=std_logic lab=top_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 290 0 0 {name=S4B l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X as=4.896p ad=4.896p ps=30.84u pd=30.84u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {output, 0.7 V of drive at ss_cold, 24 um} 740 265 0 0 0.2 0.2 {}
N 720 260 780 260 {lab=}
C {lab_pin.sym} 780 260 0 1 {name=l95 sig_type=std_logic lab=vbst}
N 720 290 750 290 {lab=}
C {lab_pin.sym} 750 290 0 1 {name=l96 sig_type=std_logic lab=vbst}
N 680 290 640 290 {lab=}
N 640 290 640 180 {lab=}
C {sg13g2_pr/cap_cmim.sym} 560 210 0 0 {name=K4B model=cap_cmim w=7.9e-6 l=7.9e-6 m=1 spiceprefix=X}
T {kick 0.65 vddd, so 1.25 V across the output switch at start-up, ff_hot} 585 200 0 0 0.2 0.2 {}
N 560 240 520 240 {lab=}
C {lab_pin.sym} 520 240 0 0 {name=l97 sig_type=std_logic lab=kick_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 120 0 0 {name=R4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {restore to vbst while the other side lifts} 480 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 120 0 0 {name=I4B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {start at vbst} 780 95 0 0 0.2 0.2 {}
N 460 150 460 180 {lab=}
N 460 180 560 180 {lab=}
N 560 180 640 180 {lab=}
N 640 180 760 180 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 180 0 0 {name=G4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode at vrefn: the start switch keeps its drain above 0.6 V while the kick takes gout below ground at start-up} 920 155 0 0 0.2 0.2 {}
N 760 150 900 150 {lab=start_b}
C {lab_pin.sym} 830 150 0 1 {name=l98 sig_type=std_logic lab=start_b}
N 900 210 900 230 {lab=}
N 900 230 800 230 {lab=}
N 800 230 800 180 {lab=}
N 800 180 760 180 {lab=}
N 860 180 840 180 {lab=}
C {lab_pin.sym} 840 180 0 0 {name=l99 sig_type=std_logic lab=vrefn}
N 900 180 930 180 {lab=}
C {lab_pin.sym} 930 180 0 1 {name=l100 sig_type=std_logic lab=vbst}
C {lab_pin.sym} 640 180 0 1 {name=l101 sig_type=std_logic lab=gout_b}
N 420 120 380 120 {lab=}
C {lab_pin.sym} 380 120 0 0 {name=l102 sig_type=std_logic lab=gout_a}
N 720 120 680 120 {lab=}
C {lab_pin.sym} 680 120 0 0 {name=l103 sig_type=std_logic lab=en}
N 460 120 490 120 {lab=}
C {lab_pin.sym} 490 120 0 1 {name=l104 sig_type=std_logic lab=vbst}
N 760 120 790 120 {lab=}
C {lab_pin.sym} 790 120 0 1 {name=l105 sig_type=std_logic lab=vbst}
N 460 90 460 60 {lab=}
N 760 90 760 60 {lab=}
N 460 60 760 60 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=S2B l=0.13u w=25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X as=5.1p ad=5.1p ps=32.04u pd=32.04u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {to cm, gated at vbst: 0.75 V of drive at ss_cold once running} 340 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 500 0 0 {name=S2PB l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5p ad=8.5p ps=53.4u pd=53.4u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {starts the pump: near vbst = vrefp it alone takes the bottom plate to cm, so it sets the start at ss_cold} 500 475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 500 0 0 {name=S3B l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=21.36u pd=21.36u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {lift to refp} 660 475 0 0 0.2 0.2 {}
N 320 430 320 450 {lab=}
N 320 450 320 470 {lab=}
N 320 450 480 450 {lab=}
N 480 450 480 470 {lab=}
N 480 450 640 450 {lab=}
N 640 450 640 470 {lab=}
C {lab_pin.sym} 320 450 0 0 {name=l106 sig_type=std_logic lab=bottom_b}
N 320 530 320 550 {lab=}
N 320 550 480 550 {lab=}
N 480 550 480 530 {lab=}
N 320 550 320 570 {lab=}
C {lab_pin.sym} 320 570 0 0 {name=l107 sig_type=std_logic lab=cm}
N 640 530 640 550 {lab=}
C {lab_pin.sym} 640 550 0 0 {name=l108 sig_type=std_logic lab=refp}
N 320 500 350 500 {lab=}
C {lab_pin.sym} 350 500 0 1 {name=l109 sig_type=std_logic lab=vss}
N 480 500 510 500 {lab=}
C {lab_pin.sym} 510 500 0 1 {name=l110 sig_type=std_logic lab=vddd}
N 640 500 670 500 {lab=}
C {lab_pin.sym} 670 500 0 1 {name=l111 sig_type=std_logic lab=vddd}
N 440 500 420 500 {lab=}
C {lab_pin.sym} 420 500 0 0 {name=l112 sig_type=std_logic lab=charge_n_b}
N 600 500 580 500 {lab=}
C {lab_pin.sym} 580 500 0 0 {name=l113 sig_type=std_logic lab=lift_n_b}
C {sg13g2_pr/cap_cmim.sym} 200 530 0 0 {name=K2B model=cap_cmim w=6.4e-6 l=6.4e-6 m=1 spiceprefix=X}
T {kick of about 0.6 V: enough to open the switch, and little charge into cm} 225 520 0 0 0.2 0.2 {}
N 200 500 280 500 {lab=}
N 200 560 200 580 {lab=}
C {lab_pin.sym} 200 580 0 0 {name=l114 sig_type=std_logic lab=charge_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 420 0 0 {name=R2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {restore} 160 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 420 0 0 {name=I2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {start} 60 395 0 0 0.2 0.2 {}
N 140 450 140 500 {lab=}
N 140 500 200 500 {lab=}
N 40 450 40 500 {lab=}
N 40 500 140 500 {lab=}
C {lab_pin.sym} 140 500 0 1 {name=l115 sig_type=std_logic lab=gcm_b}
N 100 420 80 420 {lab=}
C {lab_pin.sym} 80 420 0 0 {name=l116 sig_type=std_logic lab=gout_a}
N 0 420 -20 420 {lab=}
C {lab_pin.sym} -20 420 0 0 {name=l117 sig_type=std_logic lab=en}
N 140 390 140 370 {lab=}
C {lab_pin.sym} 140 370 0 0 {name=l118 sig_type=std_logic lab=vbst}
N 140 420 170 420 {lab=}
C {lab_pin.sym} 170 420 0 1 {name=l119 sig_type=std_logic lab=vbst}
N 40 390 40 370 {lab=}
C {lab_pin.sym} 40 370 0 0 {name=l120 sig_type=std_logic lab=vbst}
N 40 420 70 420 {lab=}
C {lab_pin.sym} 70 420 0 1 {name=l121 sig_type=std_logic lab=vbst}
N 460 60 420 60 {lab=}
C {lab_pin.sym} 420 60 0 0 {name=l122 sig_type=std_logic lab=vbst}
N 760 -740 1300 -740 {lab=}
N 1300 -740 1500 -740 {lab=}
C {sg13g2_pr/cap_cmim.sym} 1300 -710 0 0 {name=CR model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
T {reservoir, 9.6 pF: four line edges at once take up to 450 fC at ff_hot} 1325 -720 0 0 0.2 0.2 {}
N 1300 -680 1300 -660 {lab=}
C {lab_pin.sym} 1300 -660 0 0 {name=l123 sig_type=std_logic lab=vss}

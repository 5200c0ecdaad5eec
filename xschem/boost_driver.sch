v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 0 0 0 {name=p0 lab=in}
C {opin.sym} 1100 -240 0 0 {name=p1 lab=out}
C {opin.sym} 1100 60 0 0 {name=p2 lab=sense}
C {iopin.sym} -900 -640 0 0 {name=p3 lab=vbst}
C {iopin.sym} -900 -610 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -900 -580 0 0 {name=p5 lab=vdda}
T {vdda is kept for the column; no device uses it since the cascodes moved to their own bias} -900 -700 0 0 0.2 0.2 {}
C {iopin.sym} -900 -550 0 0 {name=p6 lab=vddd}
C {iopin.sym} -900 320 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 -80 0 0 {name=MP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 80 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -740 -110 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -740 -80 0 1 {name=l2 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -740 110 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 80 0 1 {name=l4 sig_type=std_logic lab=vss}
N -900 0 -840 0 {lab=in}
N -840 0 -780 0 {lab=in}
N -780 -80 -780 0 {lab=}
N -780 0 -780 80 {lab=}
N -740 -50 -740 0 {lab=}
N -740 0 -740 50 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -80 0 0 {name=MP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 80 0 0 {name=MN2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -580 -110 0 1 {name=l5 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -580 -80 0 1 {name=l6 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -580 110 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 80 0 1 {name=l8 sig_type=std_logic lab=vss}
N -740 0 -680 0 {lab=in_n}
N -680 0 -620 0 {lab=in_n}
N -620 -80 -620 0 {lab=}
N -620 0 -620 80 {lab=}
N -580 -50 -580 0 {lab=}
N -580 0 -580 50 {lab=}
T {inverters sized to swing the kick capacitors in 30 ps} -800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -420 0 0 {name=MP3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak latch} -260 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode at vrefn} -260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -180 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -60 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -450 0 1 {name=l9 sig_type=std_logic lab=vbst}
C {lab_pin.sym} -280 -420 0 1 {name=l10 sig_type=std_logic lab=vbst}
C {lab_pin.sym} -320 -300 0 0 {name=l11 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -320 -180 0 0 {name=l12 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -280 -180 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -60 0 1 {name=l15 sig_type=std_logic lab=vss}
N -280 -390 -280 -360 {lab=gate_a}
N -280 -360 -280 -330 {lab=gate_a}
N -280 -330 -280 -300 {lab=}
N -280 -270 -280 -240 {lab=}
N -280 -240 -280 -210 {lab=}
N -280 -150 -280 -120 {lab=}
N -280 -120 -280 -90 {lab=}
N -840 0 -840 -520 {lab=}
N -840 -520 -360 -520 {lab=}
N -360 -520 -360 -60 {lab=}
N -360 -60 -320 -60 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -420 0 0 {name=MP5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak latch} 140 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode at vrefn} 140 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode} 140 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 120 -450 0 1 {name=l16 sig_type=std_logic lab=vbst}
C {lab_pin.sym} 120 -420 0 1 {name=l17 sig_type=std_logic lab=vbst}
C {lab_pin.sym} 80 -300 0 0 {name=l18 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 80 -180 0 0 {name=l19 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 120 -180 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -30 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -60 0 1 {name=l22 sig_type=std_logic lab=vss}
N 120 -390 120 -360 {lab=gate_b}
N 120 -360 120 -330 {lab=gate_b}
N 120 -330 120 -300 {lab=}
N 120 -270 120 -240 {lab=}
N 120 -240 120 -210 {lab=}
N 120 -150 120 -120 {lab=}
N 120 -120 120 -90 {lab=}
N -280 -360 -200 -360 {lab=}
N -200 -360 -160 -360 {lab=}
N -160 -360 -160 -420 {lab=}
N -160 -420 80 -420 {lab=}
N -160 -420 -160 -560 {lab=}
N -160 -560 340 -560 {lab=}
N 340 -560 340 -420 {lab=}
N 340 -420 380 -420 {lab=}
N 120 -360 200 -360 {lab=}
N 200 -360 200 -480 {lab=}
N 200 -480 -340 -480 {lab=}
N -340 -480 -340 -420 {lab=}
N -340 -420 -320 -420 {lab=}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=XC1 model=cap_cmim w=7.5e-6 l=7.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=XC2 model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {gate_b drives only the latch p: a 3 um kick takes it to 0.26 V at ff_hot, not below 0} 220 -140 0 0 0.2 0.2 {}
T {kick of about 0.75 vddd: gate_a goes below the cascode floor at once, so the output p has 0.8 V of drive at ss_cold; a larger kick takes gate_b below 0.1 V at ff_hot} -260 -660 0 0 0.2 0.2 {}
T {gate_a only drifts lower afterwards, so the return kick cannot pass vbst} -260 -630 0 0 0.2 0.2 {}
N -200 -360 -200 -230 {lab=}
N -680 0 -680 200 {lab=in_n}
N -680 200 -200 200 {lab=in_n}
N -200 200 40 200 {lab=in_n}
N 40 200 340 200 {lab=in_n}
N 340 200 340 -60 {lab=in_n}
N 340 -60 380 -60 {lab=in_n}
N -200 -170 -200 200 {lab=}
N 40 200 40 -60 {lab=}
N 40 -60 80 -60 {lab=}
N -580 0 -540 0 {lab=in_d}
N -540 0 -540 240 {lab=in_d}
N -540 240 200 240 {lab=in_d}
N 200 240 200 -170 {lab=in_d}
N 200 -360 200 -230 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -420 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode from vbst} -580 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -300 0 0 {name=MN13 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {diode bleed of about 0.1 uA} -580 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} -600 -450 0 1 {name=l23 sig_type=std_logic lab=vbst}
C {lab_pin.sym} -600 -420 0 1 {name=l24 sig_type=std_logic lab=vbst}
N -640 -420 -640 -390 {lab=}
N -640 -390 -600 -390 {lab=}
N -600 -390 -600 -360 {lab=}
N -600 -360 -600 -340 {lab=}
N -600 -340 -600 -330 {lab=}
N -640 -300 -640 -340 {lab=}
N -640 -340 -600 -340 {lab=}
C {lab_pin.sym} -600 -270 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -600 -300 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -520 -330 0 0 {name=XC3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {holds the bias against the cascode gates} -500 -340 0 0 0.2 0.2 {}
N -600 -360 -560 -360 {lab=}
N -560 -360 -520 -360 {lab=}
C {lab_pin.sym} -560 -360 0 1 {name=l27 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -520 -300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -420 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {mirror: about 50 nA lifts gate_b to its floor after power-up} -420 -450 0 0 0.2 0.2 {}
C {lab_pin.sym} -440 -450 0 1 {name=l29 sig_type=std_logic lab=vbst}
C {lab_pin.sym} -440 -420 0 1 {name=l30 sig_type=std_logic lab=vbst}
C {lab_pin.sym} -480 -420 0 0 {name=l31 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -440 -390 0 1 {name=l32 sig_type=std_logic lab=gate_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -420 0 0 {name=MP7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.68u pd=32.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {40 fF line in 100 ps at ss_cold, four fingers} 440 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP8 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=4.08p ps=24.68u pd=24.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode at vrefn} 440 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -180 0 0 {name=MN7 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.06p ad=3.06p ps=18.68u pd=18.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {cascode, 100 ps fall at ss_cold with its gate at 0.88 V} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MN8 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.06p ad=3.06p ps=18.68u pd=18.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -450 0 1 {name=l33 sig_type=std_logic lab=vbst}
C {lab_pin.sym} 420 -420 0 1 {name=l34 sig_type=std_logic lab=vbst}
C {lab_pin.sym} 380 -300 0 0 {name=l35 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 380 -180 0 0 {name=l36 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 420 -180 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -30 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l39 sig_type=std_logic lab=vss}
N 420 -390 420 -360 {lab=}
N 420 -360 420 -330 {lab=}
N 420 -330 420 -300 {lab=}
N 420 -270 420 -240 {lab=out}
N 420 -240 420 -210 {lab=out}
N 420 -150 420 -120 {lab=}
N 420 -120 420 -90 {lab=}
N 420 -240 720 -240 {lab=out}
N 720 -240 1100 -240 {lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -120 0 0 {name=MN9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {clamp at vddd} 740 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 -120 0 0 {name=l40 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 720 -120 0 1 {name=l41 sig_type=std_logic lab=vss}
N 720 -240 720 -150 {lab=}
N 720 -90 720 60 {lab=clamped}
N 720 60 840 60 {lab=clamped}
N 720 60 720 200 {lab=}
N 720 200 580 200 {lab=}
N 580 200 580 180 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 150 0 0 {name=MP10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.051p ad=0.051p ps=0.98u pd=0.98u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {weak restore} 600 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 120 0 1 {name=l42 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 580 150 0 1 {name=l43 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 0 0 0 {name=MP11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.136p ad=0.136p ps=1.48u pd=1.48u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 120 0 0 {name=MN11 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
T {low threshold for the clamped high} 900 130 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -30 0 1 {name=l44 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 0 0 1 {name=l45 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 150 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 120 0 1 {name=l47 sig_type=std_logic lab=vss}
N 840 0 840 60 {lab=}
N 840 60 840 120 {lab=}
N 880 30 880 60 {lab=}
N 880 60 880 90 {lab=}
N 880 60 940 60 {lab=clamped_n}
N 940 60 1000 60 {lab=clamped_n}
N 940 60 940 260 {lab=}
N 940 260 500 260 {lab=}
N 500 260 500 150 {lab=}
N 500 150 540 150 {lab=}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 120 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1040 -30 0 1 {name=l48 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1040 0 0 1 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1040 150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 120 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1000 0 1000 60 {lab=}
N 1000 60 1000 120 {lab=}
N 1040 30 1040 60 {lab=}
N 1040 60 1040 90 {lab=}
N 1040 60 1100 60 {lab=sense}
C {lab_pin.sym} -200 -360 0 1 {name=l52 sig_type=std_logic lab=gate_a}
C {lab_pin.sym} 200 -360 0 1 {name=l53 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} -680 0 0 1 {name=l54 sig_type=std_logic lab=in_n}
C {lab_pin.sym} -540 0 0 1 {name=l55 sig_type=std_logic lab=in_d}
C {lab_pin.sym} -280 -240 0 1 {name=l56 sig_type=std_logic lab=pull_a}
C {lab_pin.sym} 120 -240 0 1 {name=l57 sig_type=std_logic lab=pull_b}
C {lab_pin.sym} -280 -120 0 1 {name=l58 sig_type=std_logic lab=foot_a}
C {lab_pin.sym} 120 -120 0 1 {name=l59 sig_type=std_logic lab=foot_b}
C {lab_pin.sym} 420 -360 0 1 {name=l60 sig_type=std_logic lab=high}
C {lab_pin.sym} 420 -120 0 1 {name=l61 sig_type=std_logic lab=low}
C {lab_pin.sym} 720 60 0 1 {name=l62 sig_type=std_logic lab=clamped}
C {lab_pin.sym} 940 60 0 1 {name=l63 sig_type=std_logic lab=clamped_n}

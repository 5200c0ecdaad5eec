oxide: power-up with vcm late, then one operation, largest voltage across any two terminals

.param period=4n
.param edge=100p
.param tline=101n

* supplies and vrefp ramp first; vcm follows 10 ns later, so the stacker must wait for it
vvdda vdda 0 pwl(0 0 0.5n 0 2.5n {vdd})
vvddd vddd 0 pwl(0 0 0.5n 0 2.5n {vddd})
vvrefp vrefp_source 0 pwl(0 0 0.5n 0 2.5n 1.0)
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 pwl(0 0 0.5n 0 2.5n 0.2)
rvrefn vrefn_source vrefn 100
vvcm vcm_source 0 pwl(0 0 10n 0 20n 0.6)
rvcm vcm_source vcm 100

* clock through 50 ohm with 100 ps edges, into a kit buffer as receiver, running from power-up
vclk clk_source 0 pulse(0 {vddd} {3n+period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50
xclkbuf clk_in clk vddd 0 sg13g2_buf_1

xrail clk_in vrefp vcm vrefn vbst vdda vddd 0 boost_rail

* one operation after the pump has settled: reset in cycle 0, hold pulses at cycles 2 4 6 8,
* share in cycles 3 5 7 9, column in cycle 10, and four lines rising at once in cycle 12;
* the reset line is held high from power-up, as the controller holds it while idle
vreset reset_source 0 pwl(0 0 0.5n 0 2.5n {vddd} {tline+period} {vddd} {tline+period+edge} 0
+ {tline+12*period} 0 {tline+12*period+edge} {vddd} {tline+13*period} {vddd} {tline+13*period+edge} 0)
vhold hold_source 0 pwl(0 0
+ {2*period} 0 {2*period+edge} {vddd} {2*period+0.5n} {vddd} {2*period+0.5n+edge} 0
+ {4*period} 0 {4*period+edge} {vddd} {4*period+0.5n} {vddd} {4*period+0.5n+edge} 0
+ {6*period} 0 {6*period+edge} {vddd} {6*period+0.5n} {vddd} {6*period+0.5n+edge} 0
+ {8*period} 0 {8*period+edge} {vddd} {8*period+0.5n} {vddd} {8*period+0.5n+edge} 0
+ {12*period} 0 {12*period+edge} {vddd} {13*period} {vddd} {13*period+edge} 0 {16*period} 0) td={tline}
vholdn holdn_source 0 pwl(0 0 0.5n 0 2.5n {vddd}
+ {tline+2*period} {vddd} {tline+2*period+edge} 0 {tline+2*period+0.5n} 0 {tline+2*period+0.5n+edge} {vddd}
+ {tline+4*period} {vddd} {tline+4*period+edge} 0 {tline+4*period+0.5n} 0 {tline+4*period+0.5n+edge} {vddd}
+ {tline+6*period} {vddd} {tline+6*period+edge} 0 {tline+6*period+0.5n} 0 {tline+6*period+0.5n+edge} {vddd}
+ {tline+8*period} {vddd} {tline+8*period+edge} 0 {tline+8*period+0.5n} 0 {tline+8*period+0.5n+edge} {vddd})
vshare share_source 0 pwl(0 0
+ {3*period} 0 {3*period+edge} {vddd} {4*period} {vddd} {4*period+edge} 0
+ {5*period} 0 {5*period+edge} {vddd} {6*period} {vddd} {6*period+edge} 0
+ {7*period} 0 {7*period+edge} {vddd} {8*period} {vddd} {8*period+edge} 0
+ {9*period} 0 {9*period+edge} {vddd} {10*period} {vddd} {10*period+edge} 0
+ {12*period} 0 {12*period+edge} {vddd} {13*period} {vddd} {13*period+edge} 0 {16*period} 0) td={tline}
vcolumn column_source 0 pwl(0 0
+ {10*period} 0 {10*period+edge} {vddd} {11*period} {vddd} {11*period+edge} 0
+ {12*period} 0 {12*period+edge} {vddd} {13*period} {vddd} {13*period+edge} 0 {16*period} 0) td={tline}
vcolumnn columnn_source 0 pwl(0 0 0.5n 0 2.5n {vddd}
+ {tline+10*period} {vddd} {tline+10*period+edge} 0 {tline+11*period} 0 {tline+11*period+edge} {vddd})

* line inputs through 50 ohm with 100 ps edges
rreset reset_source reset_in 50
rhold hold_source hold_in 50
rholdn holdn_source holdn_in 50
rshare share_source share_in 50
rcolumn column_source column_in 50
rcolumnn columnn_source columnn_in 50

* six line drivers, each line eight 2/0.13 um switch gates and 8 fF of wire
* the switches sit at a separate 0.6 V so that their gate charge does not show on vcm
vswitch switch 0 0.6
xdreset reset_in reset_line reset_sense vbst vrefn vdda vddd 0 boost_driver
xdhold hold_in hold_line hold_sense vbst vrefn vdda vddd 0 boost_driver
xdholdn holdn_in holdn_line holdn_sense vbst vrefn vdda vddd 0 boost_driver
xdshare share_in share_line share_sense vbst vrefn vdda vddd 0 boost_driver
xdcolumn column_in column_line column_sense vbst vrefn vdda vddd 0 boost_driver
xdcolumnn columnn_in columnn_line columnn_sense vbst vrefn vdda vddd 0 boost_driver
xsreset switch reset_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshold switch hold_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsholdn switch holdn_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsshare switch share_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscolumn switch column_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscolumnn switch columnn_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
creset reset_line 0 8f
chold hold_line 0 8f
choldn holdn_line 0 8f
cshare share_line 0 8f
ccolumn column_line 0 8f
ccolumnn columnn_line 0 8f

* the rule is decided on the fourth decimal, which steps of 20 ps on 50 ps edges do not resolve
.tran 20p 170n 0 10p

.control
run
write oxide.raw
meas tran vbst_max_v max v(vbst)
meas tran t_enable when v(xrail.en)=0.6 rise=1
meas tran vcm_at_enable find v(vcm) at=$&t_enable
.endc
.end

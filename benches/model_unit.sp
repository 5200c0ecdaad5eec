model_unit: five units through three bits and the column share, line held at VCM

.param period=4n
.param edge=100p
.param t0=6n
.param vline=0.6
.param dline=10m

* supplies and references ramp up from zero, so every latch starts from a defined state
vvdda vdda 0 pwl(0 0 0.5n 0 2.5n {vdd})
vvddd vddd 0 pwl(0 0 0.5n 0 2.5n {vddd})
vvrefp vrefp_source 0 pwl(0 0 0.5n 0 2.5n 1.0)
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 pwl(0 0 0.5n 0 2.5n 0.2)
rvrefn vrefn_source vrefn 100
vvcm vcm_source 0 pwl(0 0 0.5n 0 2.5n 0.6)
rvcm vcm_source vcm 100
xdecouplep vrefp 0 cap_cmim w=36u l=36u
xdecouplen vrefn 0 cap_cmim w=36u l=36u
xdecouplecm vcm 0 cap_cmim w=36u l=36u

* The boosted rail stands in as a bench source at 2 VREFP - VCM, because its level, droop and
* start-up have rows of their own and the column testbench of this bench carries the real one.
vvbst vbst_source 0 pwl(0 0 0.5n 0 2.5n 1.4)
rvbst vbst_source vbst 10
xdecouplebst vbst 0 cap_cmim w=36u l=36u

* phase requests with the controller's timing and the non-overlap generator's gaps:
* reset in cycle 0, bit p charged in cycle 1 + 2p and shared in cycle 2 + 2p, the column switch
* closed at the middle of cycle 7, then the line stepped by dline at the middle of cycle 8
vreset reset_source 0 pwl(0 0 0.5n 0 2.5n {vddd} {t0+period} {vddd} {t0+period+edge} 0)
vresetdummy resetdummy_source 0 pwl(0 0 {t0+period+0.15n} 0 {t0+period+0.15n+edge} {vddd})
vhold hold_source 0 pwl(0 0 0.5n 0 2.5n {vddd}
+ {t0+1*period+0.8n} {vddd} {t0+1*period+0.8n+edge} 0 {t0+3*period+0.3n} 0 {t0+3*period+0.3n+edge} {vddd}
+ {t0+3*period+0.8n} {vddd} {t0+3*period+0.8n+edge} 0 {t0+5*period+0.3n} 0 {t0+5*period+0.3n+edge} {vddd}
+ {t0+5*period+0.8n} {vddd} {t0+5*period+0.8n+edge} 0 {t0+7*period+0.3n} 0 {t0+7*period+0.3n+edge} {vddd})
vholddummy holddummy_source 0 pwl(0 0
+ {t0+1*period+0.95n} 0 {t0+1*period+0.95n+edge} {vddd} {t0+3*period+0.3n} {vddd} {t0+3*period+0.3n+edge} 0
+ {t0+3*period+0.95n} 0 {t0+3*period+0.95n+edge} {vddd} {t0+5*period+0.3n} {vddd} {t0+5*period+0.3n+edge} 0
+ {t0+5*period+0.95n} 0 {t0+5*period+0.95n+edge} {vddd} {t0+7*period+0.3n} {vddd} {t0+7*period+0.3n+edge} 0)
vselect select_source 0 pwl(0 0
+ {t0+1*period+1.05n} 0 {t0+1*period+1.05n+edge} {vddd} {t0+2*period+0.05n} {vddd} {t0+2*period+0.05n+edge} 0
+ {t0+3*period+1.05n} 0 {t0+3*period+1.05n+edge} {vddd} {t0+4*period+0.05n} {vddd} {t0+4*period+0.05n+edge} 0
+ {t0+5*period+1.05n} 0 {t0+5*period+1.05n+edge} {vddd} {t0+6*period+0.05n} {vddd} {t0+6*period+0.05n+edge} 0)
vshare share_source 0 pwl(0 0
+ {t0+2*period+0.35n} 0 {t0+2*period+0.35n+edge} {vddd} {t0+3*period+0.05n} {vddd} {t0+3*period+0.05n+edge} 0
+ {t0+4*period+0.35n} 0 {t0+4*period+0.35n+edge} {vddd} {t0+5*period+0.05n} {vddd} {t0+5*period+0.05n+edge} 0
+ {t0+6*period+0.35n} 0 {t0+6*period+0.35n+edge} {vddd} {t0+7*period+0.05n} {vddd} {t0+7*period+0.05n+edge} 0)
* the p half of the share gate opens with the request and closes a buffer's delay after the n half
vsharen sharen_source 0 pwl(0 0 0.5n 0 2.5n {vddd}
+ {t0+2*period+0.35n} {vddd} {t0+2*period+0.35n+edge} 0 {t0+3*period+0.2n} 0 {t0+3*period+0.2n+edge} {vddd}
+ {t0+4*period+0.35n} {vddd} {t0+4*period+0.35n+edge} 0 {t0+5*period+0.2n} 0 {t0+5*period+0.2n+edge} {vddd}
+ {t0+6*period+0.35n} {vddd} {t0+6*period+0.35n+edge} 0 {t0+7*period+0.2n} 0 {t0+7*period+0.2n+edge} {vddd})
vcolumn column_source 0 pwl(0 0 {t0+7.5*period} 0 {t0+7.5*period+edge} {vddd})
vcolumnn columnn_source 0 pwl(0 0 0.5n 0 2.5n {vddd} {t0+7.5*period} {vddd} {t0+7.5*period+edge} 0)
vxbit xbit_source 0 pwl(0 0 {t0+0.5*period} 0 {t0+0.5*period+edge} {vddd})
rreset reset_source reset_pad 50
rresetdummy resetdummy_source resetdummy_pad 50
rhold hold_source hold_pad 50
rholddummy holddummy_source holddummy_pad 50
rselect select_source select_pad 50
rshare share_source share_pad 50
rsharen sharen_source sharen_pad 50
rcolumn column_source column_pad 50
rcolumnn columnn_source columnn_pad 50
rxbit xbit_source xbit_pad 50

* lines as the column drives them: kit buffers, and one boosted driver a line
xresetbuf reset_in reset_pad vddd 0 sg13g2_buf_2
xresetdummybuf resetdummy_in resetdummy_pad vddd 0 sg13g2_buf_2
xholdbuf hold_in hold_pad vddd 0 sg13g2_buf_2
xholddummybuf holddummy_in holddummy_pad vddd 0 sg13g2_buf_2
xselectbuf charge_p select_pad vddd 0 sg13g2_buf_4
xsharebuf share_in share_pad vddd 0 sg13g2_buf_2
xsharenbuf share_n sharen_pad vddd 0 sg13g2_buf_2
xcolumnbuf column_p column_pad vddd 0 sg13g2_buf_4
xcolumnnbuf column_n columnn_pad vddd 0 sg13g2_buf_4
xxbitbuf xbit xbit_pad vddd 0 sg13g2_buf_1
vlow low_pad 0 0
xxsignbuf xsign low_pad vddd 0 sg13g2_buf_1
xresetdriver reset_in reset_b reset_sense vbst vrefn vdda vddd 0 boost_driver
xresetdummy resetdummy_in reset_bn resetdummy_sense vbst vrefn vdda vddd 0 boost_driver
xholddriver hold_in hold_b hold_sense vbst vrefn vdda vddd 0 boost_driver
xholddummy holddummy_in hold_bn holddummy_sense vbst vrefn vdda vddd 0 boost_driver
xsharedriver share_in share_b share_sense vbst vrefn vdda vddd 0 boost_driver
xcolumndriver column_p column_b column_sense vbst vrefn vdda vddd 0 boost_driver
xcolumndummy column_n column_bn columndummy_sense vbst vrefn vdda vddd 0 boost_driver
xwirecharge charge_p 0 cparasitic c=8f
xwirehold hold_b 0 cparasitic c=8f
xwireholddummy hold_bn 0 cparasitic c=8f
xwiresharen share_n 0 cparasitic c=8f
xwireshare share_b 0 cparasitic c=8f
xwirereset reset_b 0 cparasitic c=8f
xwireresetdummy reset_bn 0 cparasitic c=8f
xwirecolumn column_p 0 cparasitic c=8f
xwirecolumnn column_n 0 cparasitic c=8f
xwirecolumnb column_b 0 cparasitic c=8f
xwirecolumndummy column_bn 0 cparasitic c=8f

* weights from read-sense level buffers: +3, +1, +2, 0 and -3, activation +7 in every unit
vbit bit_source 0 pwl(0 0 0.5n 0 2.5n {vdd})
xonebuf one bit_source vdda 0 sg13g2_buf_2
xzerobuf zero low_pad vdda 0 sg13g2_buf_1
xdac0 one one zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_0 d2_0 vdda 0 weight_dac
xdac1 one zero zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_1 d2_1 vdda 0 weight_dac
xdac2 zero one zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_2 d2_2 vdda 0 weight_dac
xdac3 zero zero zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_3 d2_3 vdda 0 weight_dac
xdac4 one one one xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_4 d2_4 vdda 0 weight_dac
xacc0 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_0 d2_0 vcm line0 vdda 0 accumulator
xacc1 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_1 d2_1 vcm line1 vdda 0 accumulator
xacc2 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_2 d2_2 vcm line2 vdda 0 accumulator
xacc3 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_3 d2_3 vcm line3 vdda 0 accumulator
xacc4 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_4 d2_4 vcm line4 vdda 0 accumulator

* each unit's column pin reaches the held line through its own current probe
vprobe0 line0 line 0
vprobe1 line1 line 0
vprobe2 line2 line 0
vprobe3 line3 line 0
vprobe4 line4 line 0
* charge meters: each probe's current on 1 pF, so that a volt is a picocoulomb, integrated by the
* simulator itself; bench instruments outside the circuit
bmeter0 0 meter0 i=i(vprobe0)
bmeter1 0 meter1 i=i(vprobe1)
bmeter2 0 meter2 i=i(vprobe2)
bmeter3 0 meter3 i=i(vprobe3)
bmeter4 0 meter4 i=i(vprobe4)
cmeter0 meter0 0 1p
cmeter1 meter1 0 1p
cmeter2 meter2 0 1p
cmeter3 meter3 0 1p
cmeter4 meter4 0 1p
.ic v(meter0)=0 v(meter1)=0 v(meter2)=0 v(meter3)=0 v(meter4)=0
vline line 0 pwl(0 0 0.5n 0 2.5n {vline} {t0+8.5*period} {vline} {t0+8.5*period+edge} {vline+dline})

.tran 0.5n {t0+9.25*period}

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_unit.txt v(charge_p) v(share_b) v(share_n) v(column_b) v(line) v(vcm) v(d1_0) v(d2_0) v(xacc0.acc) v(d1_1) v(d2_1) v(xacc1.acc) v(d1_2) v(d2_2) v(xacc2.acc) v(d1_3) v(d2_3) v(xacc3.acc) v(d1_4) v(d2_4) v(xacc4.acc) v(column_n) v(meter0) v(meter1) v(meter2) v(meter3) v(meter4)
.endc
.end

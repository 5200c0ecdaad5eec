* controller outputs as a routed controller delivers them: every column output reaches its pin
* through 2 kOhm with 10 fF there, from an 80 ps ramp, and the host outputs go straight to their loads
.subckt wire far near
rwire far near 2k
xcwire near 0 cparasitic c=10f
.ends

abridge_out [ reset_d read_d charge_d share_d autozero_d column_d search_d dummy_d valid_d undecided_d start_d
+ wwl_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d code5_d code4_d code3_d code2_d code1_d code0_d xbit7_d
+ xbit6_d xbit5_d xbit4_d xbit3_d xbit2_d xbit1_d xbit0_d xsign7_late xsign6_late xsign5_late xsign4_late
+ xsign3_late xsign2_late xsign1_late xsign0_late wbl23_late wbl22_late wbl21_late wbl20_late wbl19_late
+ wbl18_late wbl17_late wbl16_late wbl15_late wbl14_late wbl13_late wbl12_late wbl11_late wbl10_late wbl9_late
+ wbl8_late wbl7_late wbl6_late wbl5_late wbl4_late wbl3_late wbl2_late wbl1_late wbl0_late wblb23_late
+ wblb22_late wblb21_late wblb20_late wblb19_late wblb18_late wblb17_late wblb16_late wblb15_late wblb14_late
+ wblb13_late wblb12_late wblb11_late wblb10_late wblb9_late wblb8_late wblb7_late wblb6_late wblb5_late
+ wblb4_late wblb3_late wblb2_late wblb1_late wblb0_late step_d ]
+ [ reset_w read_w charge_w share_w autozero_w column_w search_w dummy_w valid undecided start wwl_w dac5_w
+ dac4_w dac3_w dac2_w dac1_w dac0_w code5 code4 code3 code2 code1 code0 xbit7_w xbit6_w xbit5_w xbit4_w
+ xbit3_w xbit2_w xbit1_w xbit0_w xsign7_w xsign6_w xsign5_w xsign4_w xsign3_w xsign2_w xsign1_w xsign0_w
+ wbl23_w wbl22_w wbl21_w wbl20_w wbl19_w wbl18_w wbl17_w wbl16_w wbl15_w wbl14_w wbl13_w wbl12_w wbl11_w
+ wbl10_w wbl9_w wbl8_w wbl7_w wbl6_w wbl5_w wbl4_w wbl3_w wbl2_w wbl1_w wbl0_w wblb23_w wblb22_w wblb21_w
+ wblb20_w wblb19_w wblb18_w wblb17_w wblb16_w wblb15_w wblb14_w wblb13_w wblb12_w wblb11_w wblb10_w wblb9_w
+ wblb8_w wblb7_w wblb6_w wblb5_w wblb4_w wblb3_w wblb2_w wblb1_w wblb0_w step_w ] controller_out
.model controller_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1e-15 t_rise=80p t_fall=80p)

* wires to the column pins
xwire_reset reset_w reset wire
xwire_read read_w read wire
xwire_charge charge_w charge wire
xwire_share share_w share wire
xwire_autozero autozero_w autozero wire
xwire_column column_w column wire
xwire_search search_w search wire
xwire_dummy dummy_w dummy wire
xwire_wwl wwl_w wwl wire
xwire_dac5 dac5_w dac5 wire
xwire_dac4 dac4_w dac4 wire
xwire_dac3 dac3_w dac3 wire
xwire_dac2 dac2_w dac2 wire
xwire_dac1 dac1_w dac1 wire
xwire_dac0 dac0_w dac0 wire
xwire_step step_w step wire
xwire_xbit7 xbit7_w xbit7 wire
xwire_xbit6 xbit6_w xbit6 wire
xwire_xbit5 xbit5_w xbit5 wire
xwire_xbit4 xbit4_w xbit4 wire
xwire_xbit3 xbit3_w xbit3 wire
xwire_xbit2 xbit2_w xbit2 wire
xwire_xbit1 xbit1_w xbit1 wire
xwire_xbit0 xbit0_w xbit0 wire
xwire_xsign7 xsign7_w xsign7 wire
xwire_xsign6 xsign6_w xsign6 wire
xwire_xsign5 xsign5_w xsign5 wire
xwire_xsign4 xsign4_w xsign4 wire
xwire_xsign3 xsign3_w xsign3 wire
xwire_xsign2 xsign2_w xsign2 wire
xwire_xsign1 xsign1_w xsign1 wire
xwire_xsign0 xsign0_w xsign0 wire
xwire_wbl23 wbl23_w wbl23 wire
xwire_wbl22 wbl22_w wbl22 wire
xwire_wbl21 wbl21_w wbl21 wire
xwire_wbl20 wbl20_w wbl20 wire
xwire_wbl19 wbl19_w wbl19 wire
xwire_wbl18 wbl18_w wbl18 wire
xwire_wbl17 wbl17_w wbl17 wire
xwire_wbl16 wbl16_w wbl16 wire
xwire_wbl15 wbl15_w wbl15 wire
xwire_wbl14 wbl14_w wbl14 wire
xwire_wbl13 wbl13_w wbl13 wire
xwire_wbl12 wbl12_w wbl12 wire
xwire_wbl11 wbl11_w wbl11 wire
xwire_wbl10 wbl10_w wbl10 wire
xwire_wbl9 wbl9_w wbl9 wire
xwire_wbl8 wbl8_w wbl8 wire
xwire_wbl7 wbl7_w wbl7 wire
xwire_wbl6 wbl6_w wbl6 wire
xwire_wbl5 wbl5_w wbl5 wire
xwire_wbl4 wbl4_w wbl4 wire
xwire_wbl3 wbl3_w wbl3 wire
xwire_wbl2 wbl2_w wbl2 wire
xwire_wbl1 wbl1_w wbl1 wire
xwire_wbl0 wbl0_w wbl0 wire
xwire_wblb23 wblb23_w wblb23 wire
xwire_wblb22 wblb22_w wblb22 wire
xwire_wblb21 wblb21_w wblb21 wire
xwire_wblb20 wblb20_w wblb20 wire
xwire_wblb19 wblb19_w wblb19 wire
xwire_wblb18 wblb18_w wblb18 wire
xwire_wblb17 wblb17_w wblb17 wire
xwire_wblb16 wblb16_w wblb16 wire
xwire_wblb15 wblb15_w wblb15 wire
xwire_wblb14 wblb14_w wblb14 wire
xwire_wblb13 wblb13_w wblb13 wire
xwire_wblb12 wblb12_w wblb12 wire
xwire_wblb11 wblb11_w wblb11 wire
xwire_wblb10 wblb10_w wblb10 wire
xwire_wblb9 wblb9_w wblb9 wire
xwire_wblb8 wblb8_w wblb8 wire
xwire_wblb7 wblb7_w wblb7 wire
xwire_wblb6 wblb6_w wblb6 wire
xwire_wblb5 wblb5_w wblb5 wire
xwire_wblb4 wblb4_w wblb4 wire
xwire_wblb3 wblb3_w wblb3 wire
xwire_wblb2 wblb2_w wblb2 wire
xwire_wblb1 wblb1_w wblb1 wire
xwire_wblb0 wblb0_w wblb0 wire

* The activation signs and the write bitlines need only reach the column a cycle less
* column_arrival after their edge (flow/controller.sdc), so they pass a further digital delay
* of {late} here.
.model late_output d_buffer(rise_delay={late} fall_delay={late} input_load=1e-15)
alate_xsign7 xsign7_d xsign7_late late_output
alate_xsign6 xsign6_d xsign6_late late_output
alate_xsign5 xsign5_d xsign5_late late_output
alate_xsign4 xsign4_d xsign4_late late_output
alate_xsign3 xsign3_d xsign3_late late_output
alate_xsign2 xsign2_d xsign2_late late_output
alate_xsign1 xsign1_d xsign1_late late_output
alate_xsign0 xsign0_d xsign0_late late_output
alate_wbl23 wbl23_d wbl23_late late_output
alate_wbl22 wbl22_d wbl22_late late_output
alate_wbl21 wbl21_d wbl21_late late_output
alate_wbl20 wbl20_d wbl20_late late_output
alate_wbl19 wbl19_d wbl19_late late_output
alate_wbl18 wbl18_d wbl18_late late_output
alate_wbl17 wbl17_d wbl17_late late_output
alate_wbl16 wbl16_d wbl16_late late_output
alate_wbl15 wbl15_d wbl15_late late_output
alate_wbl14 wbl14_d wbl14_late late_output
alate_wbl13 wbl13_d wbl13_late late_output
alate_wbl12 wbl12_d wbl12_late late_output
alate_wbl11 wbl11_d wbl11_late late_output
alate_wbl10 wbl10_d wbl10_late late_output
alate_wbl9 wbl9_d wbl9_late late_output
alate_wbl8 wbl8_d wbl8_late late_output
alate_wbl7 wbl7_d wbl7_late late_output
alate_wbl6 wbl6_d wbl6_late late_output
alate_wbl5 wbl5_d wbl5_late late_output
alate_wbl4 wbl4_d wbl4_late late_output
alate_wbl3 wbl3_d wbl3_late late_output
alate_wbl2 wbl2_d wbl2_late late_output
alate_wbl1 wbl1_d wbl1_late late_output
alate_wbl0 wbl0_d wbl0_late late_output
alate_wblb23 wblb23_d wblb23_late late_output
alate_wblb22 wblb22_d wblb22_late late_output
alate_wblb21 wblb21_d wblb21_late late_output
alate_wblb20 wblb20_d wblb20_late late_output
alate_wblb19 wblb19_d wblb19_late late_output
alate_wblb18 wblb18_d wblb18_late late_output
alate_wblb17 wblb17_d wblb17_late late_output
alate_wblb16 wblb16_d wblb16_late late_output
alate_wblb15 wblb15_d wblb15_late late_output
alate_wblb14 wblb14_d wblb14_late late_output
alate_wblb13 wblb13_d wblb13_late late_output
alate_wblb12 wblb12_d wblb12_late late_output
alate_wblb11 wblb11_d wblb11_late late_output
alate_wblb10 wblb10_d wblb10_late late_output
alate_wblb9 wblb9_d wblb9_late late_output
alate_wblb8 wblb8_d wblb8_late late_output
alate_wblb7 wblb7_d wblb7_late late_output
alate_wblb6 wblb6_d wblb6_late late_output
alate_wblb5 wblb5_d wblb5_late late_output
alate_wblb4 wblb4_d wblb4_late late_output
alate_wblb3 wblb3_d wblb3_late late_output
alate_wblb2 wblb2_d wblb2_late late_output
alate_wblb1 wblb1_d wblb1_late late_output
alate_wblb0 wblb0_d wblb0_late late_output

* controller outputs straight onto the column pins with 20 ps edges
abridge_out [ reset_d read_d charge_d share_d autozero_d column_d search_d dummy_d valid_d undecided_d start_d
+ wwl_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d code5_d code4_d code3_d code2_d code1_d code0_d xbit7_d
+ xbit6_d xbit5_d xbit4_d xbit3_d xbit2_d xbit1_d xbit0_d xsign7_d xsign6_d xsign5_d xsign4_d xsign3_d
+ xsign2_d xsign1_d xsign0_d wbl23_d wbl22_d wbl21_d wbl20_d wbl19_d wbl18_d wbl17_d wbl16_d wbl15_d wbl14_d
+ wbl13_d wbl12_d wbl11_d wbl10_d wbl9_d wbl8_d wbl7_d wbl6_d wbl5_d wbl4_d wbl3_d wbl2_d wbl1_d wbl0_d
+ wblb23_d wblb22_d wblb21_d wblb20_d wblb19_d wblb18_d wblb17_d wblb16_d wblb15_d wblb14_d wblb13_d wblb12_d
+ wblb11_d wblb10_d wblb9_d wblb8_d wblb7_d wblb6_d wblb5_d wblb4_d wblb3_d wblb2_d wblb1_d wblb0_d step_d ]
+ [ reset read charge share autozero column search dummy valid undecided start wwl dac5 dac4 dac3 dac2 dac1
+ dac0 code5 code4 code3 code2 code1 code0 xbit7 xbit6 xbit5 xbit4 xbit3 xbit2 xbit1 xbit0 xsign7 xsign6
+ xsign5 xsign4 xsign3 xsign2 xsign1 xsign0 wbl23 wbl22 wbl21 wbl20 wbl19 wbl18 wbl17 wbl16 wbl15 wbl14 wbl13
+ wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0 wblb23 wblb22 wblb21 wblb20 wblb19
+ wblb18 wblb17 wblb16 wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3
+ wblb2 wblb1 wblb0 step ] controller_out
.model controller_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1e-15 t_rise=20p t_fall=20p)

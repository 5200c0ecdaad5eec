.subckt column vdda vddd vss vrefp vrefn vcm ibias clk reset read charge share autozero column search dummy dac5
+ dac4 dac3 dac2 dac1 dac0 xbit0 xbit1 xbit2 xbit3 xbit4 xbit5 xbit6 xbit7 xsign0 xsign1 xsign2 xsign3 xsign4
+ xsign5 xsign6 xsign7 wwl wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14
+ wbl15 wbl16 wbl17 wbl18 wbl19 wbl20 wbl21 wbl22 wbl23 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8
+ wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 wblb16 wblb17 wblb18 wblb19 wblb20 wblb21 wblb22 wblb23
+ step decision

* unit phase lines and the boosted rail
xlines clk reset charge share column charge_p hold_b hold_bn share_n share_b reset_b reset_bn column_p column_n
+ column_b column_bn vrefp vcm vrefn vdda vddd vss unit_lines

* control line buffers
* drive strength follows the load: buf_4 or larger on lines that reach all eight units, buf_1 on one unit's line
xprechargeinv precharge_n reset vddd vss sg13g2_inv_4
xreadbuf rwl read vddd vss sg13g2_buf_4
xwritebuf wwl_p wwl vddd vss sg13g2_buf_8
xautozerobuf autozero_p autozero vddd vss sg13g2_buf_2
* The latch clock is gated here from clk, so that the decision loop does not pass the
* controller's clock tree; search changes only while clk is high.
xlatchgate latch_gated clk search vddd vss sg13g2_nor2b_1
xlatchbuf latch_p latch_gated vddd vss sg13g2_buf_4
xdummybuf dummy_p dummy vddd vss sg13g2_buf_1
xdacbuf5 dac5_p dac5 vddd vss sg13g2_buf_4
xdacbuf4 dac4_p dac4 vddd vss sg13g2_buf_2
xdacbuf3 dac3_p dac3 vddd vss sg13g2_buf_1
xdacbuf2 dac2_p dac2 vddd vss sg13g2_buf_1
xdacbuf1 dac1_p dac1 vddd vss sg13g2_buf_1
xdacbuf0 dac0_p dac0 vddd vss sg13g2_buf_1
xbitbuf0 xbit0_p xbit0 vddd vss sg13g2_buf_1
xbitbuf1 xbit1_p xbit1 vddd vss sg13g2_buf_1
xbitbuf2 xbit2_p xbit2 vddd vss sg13g2_buf_1
xbitbuf3 xbit3_p xbit3 vddd vss sg13g2_buf_1
xbitbuf4 xbit4_p xbit4 vddd vss sg13g2_buf_1
xbitbuf5 xbit5_p xbit5 vddd vss sg13g2_buf_1
xbitbuf6 xbit6_p xbit6 vddd vss sg13g2_buf_1
xbitbuf7 xbit7_p xbit7 vddd vss sg13g2_buf_1
xsignbuf0 xsign0_p xsign0 vddd vss sg13g2_buf_1
xsignbuf1 xsign1_p xsign1 vddd vss sg13g2_buf_1
xsignbuf2 xsign2_p xsign2 vddd vss sg13g2_buf_1
xsignbuf3 xsign3_p xsign3 vddd vss sg13g2_buf_1
xsignbuf4 xsign4_p xsign4 vddd vss sg13g2_buf_1
xsignbuf5 xsign5_p xsign5 vddd vss sg13g2_buf_1
xsignbuf6 xsign6_p xsign6 vddd vss sg13g2_buf_1
xsignbuf7 xsign7_p xsign7 vddd vss sg13g2_buf_1

* write drivers
* Each bitline is driven by an inverter from its complement input, which is the same level
* for a write and halves the driver count. Both inputs rest high, so both lines rest low.
xwbl0 wbl0_p wblb0 vddd vss sg13g2_inv_2
xwbl1 wbl1_p wblb1 vddd vss sg13g2_inv_2
xwbl2 wbl2_p wblb2 vddd vss sg13g2_inv_2
xwbl3 wbl3_p wblb3 vddd vss sg13g2_inv_2
xwbl4 wbl4_p wblb4 vddd vss sg13g2_inv_2
xwbl5 wbl5_p wblb5 vddd vss sg13g2_inv_2
xwbl6 wbl6_p wblb6 vddd vss sg13g2_inv_2
xwbl7 wbl7_p wblb7 vddd vss sg13g2_inv_2
xwbl8 wbl8_p wblb8 vddd vss sg13g2_inv_2
xwbl9 wbl9_p wblb9 vddd vss sg13g2_inv_2
xwbl10 wbl10_p wblb10 vddd vss sg13g2_inv_2
xwbl11 wbl11_p wblb11 vddd vss sg13g2_inv_2
xwbl12 wbl12_p wblb12 vddd vss sg13g2_inv_2
xwbl13 wbl13_p wblb13 vddd vss sg13g2_inv_2
xwbl14 wbl14_p wblb14 vddd vss sg13g2_inv_2
xwbl15 wbl15_p wblb15 vddd vss sg13g2_inv_2
xwbl16 wbl16_p wblb16 vddd vss sg13g2_inv_2
xwbl17 wbl17_p wblb17 vddd vss sg13g2_inv_2
xwbl18 wbl18_p wblb18 vddd vss sg13g2_inv_2
xwbl19 wbl19_p wblb19 vddd vss sg13g2_inv_2
xwbl20 wbl20_p wblb20 vddd vss sg13g2_inv_2
xwbl21 wbl21_p wblb21 vddd vss sg13g2_inv_2
xwbl22 wbl22_p wblb22 vddd vss sg13g2_inv_2
xwbl23 wbl23_p wblb23 vddd vss sg13g2_inv_2
xwblb0 wblb0_p wbl0 vddd vss sg13g2_inv_2
xwblb1 wblb1_p wbl1 vddd vss sg13g2_inv_2
xwblb2 wblb2_p wbl2 vddd vss sg13g2_inv_2
xwblb3 wblb3_p wbl3 vddd vss sg13g2_inv_2
xwblb4 wblb4_p wbl4 vddd vss sg13g2_inv_2
xwblb5 wblb5_p wbl5 vddd vss sg13g2_inv_2
xwblb6 wblb6_p wbl6 vddd vss sg13g2_inv_2
xwblb7 wblb7_p wbl7 vddd vss sg13g2_inv_2
xwblb8 wblb8_p wbl8 vddd vss sg13g2_inv_2
xwblb9 wblb9_p wbl9 vddd vss sg13g2_inv_2
xwblb10 wblb10_p wbl10 vddd vss sg13g2_inv_2
xwblb11 wblb11_p wbl11 vddd vss sg13g2_inv_2
xwblb12 wblb12_p wbl12 vddd vss sg13g2_inv_2
xwblb13 wblb13_p wbl13 vddd vss sg13g2_inv_2
xwblb14 wblb14_p wbl14 vddd vss sg13g2_inv_2
xwblb15 wblb15_p wbl15 vddd vss sg13g2_inv_2
xwblb16 wblb16_p wbl16 vddd vss sg13g2_inv_2
xwblb17 wblb17_p wbl17 vddd vss sg13g2_inv_2
xwblb18 wblb18_p wbl18 vddd vss sg13g2_inv_2
xwblb19 wblb19_p wbl19 vddd vss sg13g2_inv_2
xwblb20 wblb20_p wbl20 vddd vss sg13g2_inv_2
xwblb21 wblb21_p wbl21 vddd vss sg13g2_inv_2
xwblb22 wblb22_p wbl22 vddd vss sg13g2_inv_2
xwblb23 wblb23_p wbl23 vddd vss sg13g2_inv_2

* line loads along the column
xwireprecharge precharge_n vss cparasitic c=8f
xwirerwl rwl vss cparasitic c=8f
xwirewwl wwl_p vss cparasitic c=8f
xwirecl cl vss cparasitic c=10f

* units
xunit0 wwl_p rwl precharge_n wbl0_p wblb0_p wbl1_p wblb1_p wbl2_p wblb2_p xbit0_p xsign0_p charge_p hold_b hold_bn share_n share_b
+ reset_b reset_bn column_p column_n column_b column_bn vrefp vrefn vcm cl vdda vss mac_unit
xunit1 wwl_p rwl precharge_n wbl3_p wblb3_p wbl4_p wblb4_p wbl5_p wblb5_p xbit1_p xsign1_p charge_p hold_b hold_bn share_n share_b
+ reset_b reset_bn column_p column_n column_b column_bn vrefp vrefn vcm cl vdda vss mac_unit
xunit2 wwl_p rwl precharge_n wbl6_p wblb6_p wbl7_p wblb7_p wbl8_p wblb8_p xbit2_p xsign2_p charge_p hold_b hold_bn share_n share_b
+ reset_b reset_bn column_p column_n column_b column_bn vrefp vrefn vcm cl vdda vss mac_unit
xunit3 wwl_p rwl precharge_n wbl9_p wblb9_p wbl10_p wblb10_p wbl11_p wblb11_p xbit3_p xsign3_p charge_p hold_b hold_bn share_n share_b
+ reset_b reset_bn column_p column_n column_b column_bn vrefp vrefn vcm cl vdda vss mac_unit
xunit4 wwl_p rwl precharge_n wbl12_p wblb12_p wbl13_p wblb13_p wbl14_p wblb14_p xbit4_p xsign4_p charge_p hold_b hold_bn share_n share_b
+ reset_b reset_bn column_p column_n column_b column_bn vrefp vrefn vcm cl vdda vss mac_unit
xunit5 wwl_p rwl precharge_n wbl15_p wblb15_p wbl16_p wblb16_p wbl17_p wblb17_p xbit5_p xsign5_p charge_p hold_b hold_bn share_n share_b
+ reset_b reset_bn column_p column_n column_b column_bn vrefp vrefn vcm cl vdda vss mac_unit
xunit6 wwl_p rwl precharge_n wbl18_p wblb18_p wbl19_p wblb19_p wbl20_p wblb20_p xbit6_p xsign6_p charge_p hold_b hold_bn share_n share_b
+ reset_b reset_bn column_p column_n column_b column_bn vrefp vrefn vcm cl vdda vss mac_unit
xunit7 wwl_p rwl precharge_n wbl21_p wblb21_p wbl22_p wblb22_p wbl23_p wblb23_p xbit7_p xsign7_p charge_p hold_b hold_bn share_n share_b
+ reset_b reset_bn column_p column_n column_b column_bn vrefp vrefn vcm cl vdda vss mac_unit

* readout
xreadout cl dac5_p dac4_p dac3_p dac2_p dac1_p dac0_p dummy_p vrefp vrefn vcm vdda vss readout_dac

* preamplifier clear
* In the search the preamplifier outputs are shorted from each rising edge until the new trial
* word has moved the column line, so that every decision starts from the same state whatever the
* last one was. The word's arrival is seen on step, which toggles with it; a latch keeps the level
* that step had before the edge, and the clear ends a delay cell after the two differ.
xstepdelay step_late step vddd vss sg13g2_dlygate4sd1_1
xstepheld step_held step_late clk vddd vddd vss sg13g2_dllrq_1
xstepsame step_same step_late step_held vddd vss sg13g2_xnor2_1
xclear clear_n clk search step_same vddd vss sg13g2_nand3_1
xcomparator cl vcm autozero_p latch_p clear_n ibias decision_a vdda vss comparator
xdecisionbuf decision decision_a vddd vss sg13g2_buf_1

* reference decoupling, about 2 pF each
xdecouplep vrefp vss cap_cmim w=36u l=36u
xdecouplen vrefn vss cap_cmim w=36u l=36u
xdecouplecm vcm vss cap_cmim w=36u l=36u
.ends

.subckt unit_lines clk reset charge share column charge_p hold_b hold_bn share_n share_b reset_b reset_bn
+ column_p column_n column_b column_bn vrefp vcm vrefn vdda vddd vss

* hold pulse
* Each charge cycle opens with every dac node held at vcm. Select is armed four delay cells after
* the hold driver's input rose, and stays armed to the end of the charge cycle, so the hold keeps
* its width however late the share line falls. The driver's sense output rises too slowly at
* ss_cold to time this, and misses a pulse this short.
xholddelay1 hold_delay1 hold_in vddd vss sg13g2_dlygate4sd1_1
xholddelay2 hold_delay2 hold_delay1 vddd vss sg13g2_dlygate4sd1_1
xholddelay3 hold_delay3 hold_delay2 vddd vss sg13g2_dlygate4sd1_1
xholddelay4 arm_late hold_delay3 vddd vss sg13g2_dlygate4sd1_1
xarm select_req_n arm_late armed charge vddd vss sg13g2_o21ai_1
xholdlate hold_late hold_in vddd vss sg13g2_buf_1
xarminv armed select_req_n vddd vss sg13g2_inv_1
xshareinv share_req_n share vddd vss sg13g2_inv_1
xany active select_req_n share_req_n vddd vss sg13g2_nand2_1

* phases, non-overlapped
* Hold and share wait for the sense outputs of the boosted drivers, which are the slowest edges.
* Select also waits for a buffered copy of the hold input, which covers a hold pulse that the sense
* missed.
* Select waits for its own line through a delay cell, because the unit gate logic adds two gate
* delays between the line and its switch.
xholdnor hold_raw active select_fb share_fb vddd vss sg13g2_nor3_1
xselectnor select_raw select_req_n hold_late hold_fb share_fb vddd vss sg13g2_nor4_1
xsharenor share_raw share_req_n hold_fb select_fb vddd vss sg13g2_nor3_1
xselectbuf charge_p select_raw vddd vss sg13g2_buf_4
xselectdelay select_fb charge_p vddd vss sg13g2_dlygate4sd1_1

* boosted gate rail and its line drivers
* Antiphase lines drive the dummies and switch with their main line, through drivers of their own.
xrail clk vrefp vcm vrefn vbst vdda vddd vss boost_rail
xholdin hold_in hold_raw vddd vss sg13g2_buf_2
* The dummy's channel must form only after the hold switch has cut off, or vcm supplies it, so the
* dummy falls as the hold rises and rises a buffer's delay after the hold falls.
xholdinv hold_inverse hold_in hold_late vddd vss sg13g2_nor2_2
xholddriver hold_in hold_b hold_fb vbst vrefn vdda vddd vss boost_driver
xholddummy hold_inverse hold_bn hold_dummy_sense vbst vrefn vdda vddd vss boost_driver
xsharein share_in share_raw vddd vss sg13g2_buf_2
xsharedriver share_in share_b share_fb vbst vrefn vdda vddd vss boost_driver
* The p half of each share gate closes after the boosted n half has closed and opens with the raw
* phase, before it. The n half is first in and last out at both edges, so its gate overlap charge
* lands on the isolated nodes with opposite signs and cancels.
xsharebufn share_n share_raw share_fb vddd vss sg13g2_nand2_2
xresetin reset_p reset vddd vss sg13g2_buf_2
xresetdriver reset_p reset_b reset_sense vbst vrefn vdda vddd vss boost_driver
* the reset dummy, ordered as the hold dummy is
xresetlate reset_late reset_p vddd vss sg13g2_buf_1
xresetinv reset_inverse reset_p reset_late vddd vss sg13g2_nor2_2
xresetdummy reset_inverse reset_bn reset_dummy_sense vbst vrefn vdda vddd vss boost_driver
xcolumnbuf column_p column vddd vss sg13g2_buf_4
xcolumninv column_n column_p vddd vss sg13g2_inv_4
xcolumndriver column_p column_b column_sense vbst vrefn vdda vddd vss boost_driver
xcolumndummy column_n column_bn column_dummy_sense vbst vrefn vdda vddd vss boost_driver

* line loads along the column
xwirecharge charge_p vss cparasitic c=8f
xwirehold hold_b vss cparasitic c=8f
xwireholddummy hold_bn vss cparasitic c=8f
xwiresharen share_n vss cparasitic c=8f
xwireshare share_b vss cparasitic c=8f
xwirereset reset_b vss cparasitic c=8f
xwireresetdummy reset_bn vss cparasitic c=8f
xwirecolumn column_p vss cparasitic c=8f
xwirecolumnn column_n vss cparasitic c=8f
xwirecolumnb column_b vss cparasitic c=8f
xwirecolumndummy column_bn vss cparasitic c=8f
xwirebst vbst vss cparasitic c=10f
.ends

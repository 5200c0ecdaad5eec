* supplies and references ramp up from zero, so the operating point is the unpowered circuit
* and every latch starts from a defined state
vvdda vdda 0 pwl(0 0 0.5n 0 2.5n {vdd})
vvddd vddd 0 pwl(0 0 0.5n 0 2.5n {vddd})
vvrefp vrefp_source 0 pwl(0 0 0.5n 0 2.5n 1.0)
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 pwl(0 0 0.5n 0 2.5n 0.2)
rvrefn vrefn_source vrefn 100
vvcm vcm_source 0 pwl(0 0 0.5n 0 2.5n 0.6)
rvcm vcm_source vcm 100
* the bias current is taken from vdda so that its power is counted there
iibias vdda ibias pwl(0 0 0.5n 0 2.5n 20u)
ribias vdda ibias 1meg

* clock through 50 ohm with 100 ps edges, into a kit buffer as receiver
vclk clk_source 0 pulse(0 {vddd} {3n+period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk 50
xclkbuf clk_in clk vddd 0 sg13g2_buf_1
* RST_N is held for 32 cycles, which the boosted rail needs from power-up at ss_cold
vrst rst_source 0 pwl(0 0 {6n+reset_cycles*period} 0 {6.1n+reset_cycles*period} {vddd})
rrst rst_source rst_n 50
xrstbuf rst_in rst_n vddd 0 sg13g2_buf_1

* controller and bench sequencer in icarus; each testbench gives the model driver its own image
* and includes one output stage, controller_pins.spice or controller_wires.spice
abridge_in [clk_in rst_in decision] [clk_d rst_d decision_d] controller_in
.model controller_in adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p)
acontroller [clk_d rst_d decision_d] [ reset_d read_d charge_d share_d autozero_d column_d search_d dummy_d
+ valid_d undecided_d start_d wwl_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d code5_d code4_d code3_d code2_d
+ code1_d code0_d xbit7_d xbit6_d xbit5_d xbit4_d xbit3_d xbit2_d xbit1_d xbit0_d xsign7_d xsign6_d xsign5_d
+ xsign4_d xsign3_d xsign2_d xsign1_d xsign0_d wbl23_d wbl22_d wbl21_d wbl20_d wbl19_d wbl18_d wbl17_d wbl16_d
+ wbl15_d wbl14_d wbl13_d wbl12_d wbl11_d wbl10_d wbl9_d wbl8_d wbl7_d wbl6_d wbl5_d wbl4_d wbl3_d wbl2_d
+ wbl1_d wbl0_d wblb23_d wblb22_d wblb21_d wblb20_d wblb19_d wblb18_d wblb17_d wblb16_d wblb15_d wblb14_d
+ wblb13_d wblb12_d wblb11_d wblb10_d wblb9_d wblb8_d wblb7_d wblb6_d wblb5_d wblb4_d wblb3_d wblb2_d wblb1_d
+ wblb0_d step_d ] driver

* the column, every analog block as transistors
xcolumn vdda vddd 0 vrefp vrefn vcm ibias clk_in reset read charge share autozero column search dummy dac5 dac4 dac3
+ dac2 dac1 dac0 xbit0 xbit1 xbit2 xbit3 xbit4 xbit5 xbit6 xbit7 xsign0 xsign1 xsign2 xsign3 xsign4 xsign5
+ xsign6 xsign7 wwl wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wbl16 wbl17 wbl18 wbl19 wbl20 wbl21 wbl22 wbl23 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9
+ wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 wblb16 wblb17 wblb18 wblb19 wblb20 wblb21 wblb22 wblb23 step decision column
.include $ROOT/spice/column.spice
.include $ROOT/spice/mac_unit.spice
.include $ROOT/spice/comparator.spice

* code and valid outputs load a kit buffer each, as a register would
xload0 load0 code0 vddd 0 sg13g2_buf_1
xload1 load1 code1 vddd 0 sg13g2_buf_1
xload2 load2 code2 vddd 0 sg13g2_buf_1
xload3 load3 code3 vddd 0 sg13g2_buf_1
xload4 load4 code4 vddd 0 sg13g2_buf_1
xload5 load5 code5 vddd 0 sg13g2_buf_1
xloadvalid loadvalid valid vddd 0 sg13g2_buf_1

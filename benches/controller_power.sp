controller power: the routed controller on transistors, driven as the column testbenches drive the RTL controller

* measure/mac.py runs this deck after the mac testbench at typical and 250 MHz, in the mac run's
* folder, behind that run's corner header, the kit's cells and build/controller/controller.spice
* (the routed netlist with its wire loads, from measure/routed.py). It writes decision.spice from
* the mac run's decision line, moved by the difference in reset length, so that the controller
* takes the column's own decisions at the same edges.

.param fclk_mhz=250
.param period={1u/fclk_mhz}
* The mac testbench holds reset 32 cycles for the boosted rail; the controller needs two.
.param reset_cycles=2
* The first two operations of the mac testbench are simulated, about 10 minutes of CPU time
* (doc/controller.rst, "Power").
.param operations=2
.csparam operations={operations}
.csparam period={period}
.csparam vddd={vddd}

* The controller's supply and that of its clock buffer are measured; the host's reset buffer and
* the column's receiving cells have supplies of their own, which are not. The supplies stand from
* the start: with the column rig's ramp the time step collapsed at the clock buffer's input.
vvctrl vctrl 0 {vddd}
vvclkbuf vclkbuf 0 {vddd}
vvhost vhost 0 {vddd}
vvload vload 0 {vddd}

* clock through 50 ohm with 100 ps edges into a kit buffer, as benches/column_rig.spice has it
vclk clk_source 0 pulse(0 {vddd} {3n+period/2} 100p 100p {period/2-100p} {period})
rclk clk_source clk_pad 50
xclkbuf clk clk_pad vclkbuf 0 sg13g2_buf_1
vrst rst_source 0 pwl(0 0 {6n+reset_cycles*period} 0 {6.1n+reset_cycles*period} {vddd})
rrst rst_source rst_pad 50
xrstbuf rst_n rst_pad vhost 0 sg13g2_buf_1

* the host of benches/mac_driver.sv in icarus (benches/host_driver.sv); its outputs are registers,
* given 80 ps edges as in benches/controller_wires.spice
abridge_in [clk rst_n] [clk_d rst_d] host_in
.model host_in adc_bridge(in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p)
ahost [clk_d rst_d] [start_d write_d act31_d act30_d act29_d act28_d act27_d act26_d act25_d act24_d act23_d
+ act22_d act21_d act20_d act19_d act18_d act17_d act16_d act15_d act14_d act13_d act12_d act11_d act10_d act9_d
+ act8_d act7_d act6_d act5_d act4_d act3_d act2_d act1_d act0_d write_data23_d write_data22_d write_data21_d
+ write_data20_d write_data19_d write_data18_d write_data17_d write_data16_d write_data15_d write_data14_d
+ write_data13_d write_data12_d write_data11_d write_data10_d write_data9_d write_data8_d write_data7_d
+ write_data6_d write_data5_d write_data4_d write_data3_d write_data2_d write_data1_d write_data0_d] host
.model host d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/controller/host_driver.vvp"]
abridge_out [start_d write_d act31_d act30_d act29_d act28_d act27_d act26_d act25_d act24_d act23_d
+ act22_d act21_d act20_d act19_d act18_d act17_d act16_d act15_d act14_d act13_d act12_d act11_d act10_d act9_d
+ act8_d act7_d act6_d act5_d act4_d act3_d act2_d act1_d act0_d write_data23_d write_data22_d write_data21_d
+ write_data20_d write_data19_d write_data18_d write_data17_d write_data16_d write_data15_d write_data14_d
+ write_data13_d write_data12_d write_data11_d write_data10_d write_data9_d write_data8_d write_data7_d
+ write_data6_d write_data5_d write_data4_d write_data3_d write_data2_d write_data1_d write_data0_d]
+ [start write act31 act30 act29 act28 act27 act26 act25 act24 act23 act22 act21 act20 act19 act18 act17 act16
+ act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0 write_data23
+ write_data22 write_data21 write_data20 write_data19 write_data18 write_data17 write_data16 write_data15
+ write_data14 write_data13 write_data12 write_data11 write_data10 write_data9 write_data8 write_data7
+ write_data6 write_data5 write_data4 write_data3 write_data2 write_data1 write_data0] host_out
.model host_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} input_load=1e-15 t_rise=80p t_fall=80p)

* the column's decision line from the mac run: vdecision decision 0 pwl(...)
.include decision.spice

* the routed controller; measure/mac.py checks these nodes against the subcircuit's pins
xctrl vctrl 0 autozero charge clk column decision dummy read reset rst_n search share start step undecided
+ valid write write_ready wwl act31 act30 act29 act28 act27 act26 act25 act24 act23 act22 act21 act20 act19
+ act18 act17 act16 act15 act14 act13 act12 act11 act10 act9 act8 act7 act6 act5 act4 act3 act2 act1 act0 code5
+ code4 code3 code2 code1 code0 dac5 dac4 dac3 dac2 dac1 dac0 wbl23 wbl22 wbl21 wbl20 wbl19 wbl18 wbl17 wbl16
+ wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0 wblb23 wblb22 wblb21
+ wblb20 wblb19 wblb18 wblb17 wblb16 wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5
+ wblb4 wblb3 wblb2 wblb1 wblb0 write_data23 write_data22 write_data21 write_data20 write_data19 write_data18
+ write_data17 write_data16 write_data15 write_data14 write_data13 write_data12 write_data11 write_data10
+ write_data9 write_data8 write_data7 write_data6 write_data5 write_data4 write_data3 write_data2 write_data1
+ write_data0 xbit7 xbit6 xbit5 xbit4 xbit3 xbit2 xbit1 xbit0 xsign7 xsign6 xsign5 xsign4 xsign3 xsign2 xsign1
+ xsign0 controller

* Every column output loads the kit cells that spice/column.spice puts on that line; the other
* inputs of a gate are tied low. Code and valid load a kit buffer each, as in the mac testbench,
* and undecided and write_ready one each, as a register would.
xload_reset_precharge load_reset_precharge reset vload 0 sg13g2_inv_4
xload_reset_in load_reset_in reset vload 0 sg13g2_buf_2
xload_read load_read read vload 0 sg13g2_buf_4
xload_charge load_charge 0 0 charge vload 0 sg13g2_o21ai_1
xload_share load_share share vload 0 sg13g2_inv_1
xload_autozero load_autozero autozero vload 0 sg13g2_buf_2
xload_column load_column column vload 0 sg13g2_buf_4
xload_search_gate load_search_gate 0 search vload 0 sg13g2_nor2b_1
xload_search_clear load_search_clear 0 search 0 vload 0 sg13g2_nand3_1
xload_dummy load_dummy dummy vload 0 sg13g2_buf_1
xload_step load_step step vload 0 sg13g2_dlygate4sd1_1
xload_wwl load_wwl wwl vload 0 sg13g2_buf_8
xload_dac5 load_dac5 dac5 vload 0 sg13g2_buf_4
xload_dac4 load_dac4 dac4 vload 0 sg13g2_buf_2
xload_dac3 load_dac3 dac3 vload 0 sg13g2_buf_1
xload_dac2 load_dac2 dac2 vload 0 sg13g2_buf_1
xload_dac1 load_dac1 dac1 vload 0 sg13g2_buf_1
xload_dac0 load_dac0 dac0 vload 0 sg13g2_buf_1
xload_xbit0 load_xbit0 xbit0 vload 0 sg13g2_buf_1
xload_xbit1 load_xbit1 xbit1 vload 0 sg13g2_buf_1
xload_xbit2 load_xbit2 xbit2 vload 0 sg13g2_buf_1
xload_xbit3 load_xbit3 xbit3 vload 0 sg13g2_buf_1
xload_xbit4 load_xbit4 xbit4 vload 0 sg13g2_buf_1
xload_xbit5 load_xbit5 xbit5 vload 0 sg13g2_buf_1
xload_xbit6 load_xbit6 xbit6 vload 0 sg13g2_buf_1
xload_xbit7 load_xbit7 xbit7 vload 0 sg13g2_buf_1
xload_xsign0 load_xsign0 xsign0 vload 0 sg13g2_buf_1
xload_xsign1 load_xsign1 xsign1 vload 0 sg13g2_buf_1
xload_xsign2 load_xsign2 xsign2 vload 0 sg13g2_buf_1
xload_xsign3 load_xsign3 xsign3 vload 0 sg13g2_buf_1
xload_xsign4 load_xsign4 xsign4 vload 0 sg13g2_buf_1
xload_xsign5 load_xsign5 xsign5 vload 0 sg13g2_buf_1
xload_xsign6 load_xsign6 xsign6 vload 0 sg13g2_buf_1
xload_xsign7 load_xsign7 xsign7 vload 0 sg13g2_buf_1
* each write bitline input drives the inverter of the other line
xload_wbl0 load_wbl0 wbl0 vload 0 sg13g2_inv_2
xload_wbl1 load_wbl1 wbl1 vload 0 sg13g2_inv_2
xload_wbl2 load_wbl2 wbl2 vload 0 sg13g2_inv_2
xload_wbl3 load_wbl3 wbl3 vload 0 sg13g2_inv_2
xload_wbl4 load_wbl4 wbl4 vload 0 sg13g2_inv_2
xload_wbl5 load_wbl5 wbl5 vload 0 sg13g2_inv_2
xload_wbl6 load_wbl6 wbl6 vload 0 sg13g2_inv_2
xload_wbl7 load_wbl7 wbl7 vload 0 sg13g2_inv_2
xload_wbl8 load_wbl8 wbl8 vload 0 sg13g2_inv_2
xload_wbl9 load_wbl9 wbl9 vload 0 sg13g2_inv_2
xload_wbl10 load_wbl10 wbl10 vload 0 sg13g2_inv_2
xload_wbl11 load_wbl11 wbl11 vload 0 sg13g2_inv_2
xload_wbl12 load_wbl12 wbl12 vload 0 sg13g2_inv_2
xload_wbl13 load_wbl13 wbl13 vload 0 sg13g2_inv_2
xload_wbl14 load_wbl14 wbl14 vload 0 sg13g2_inv_2
xload_wbl15 load_wbl15 wbl15 vload 0 sg13g2_inv_2
xload_wbl16 load_wbl16 wbl16 vload 0 sg13g2_inv_2
xload_wbl17 load_wbl17 wbl17 vload 0 sg13g2_inv_2
xload_wbl18 load_wbl18 wbl18 vload 0 sg13g2_inv_2
xload_wbl19 load_wbl19 wbl19 vload 0 sg13g2_inv_2
xload_wbl20 load_wbl20 wbl20 vload 0 sg13g2_inv_2
xload_wbl21 load_wbl21 wbl21 vload 0 sg13g2_inv_2
xload_wbl22 load_wbl22 wbl22 vload 0 sg13g2_inv_2
xload_wbl23 load_wbl23 wbl23 vload 0 sg13g2_inv_2
xload_wblb0 load_wblb0 wblb0 vload 0 sg13g2_inv_2
xload_wblb1 load_wblb1 wblb1 vload 0 sg13g2_inv_2
xload_wblb2 load_wblb2 wblb2 vload 0 sg13g2_inv_2
xload_wblb3 load_wblb3 wblb3 vload 0 sg13g2_inv_2
xload_wblb4 load_wblb4 wblb4 vload 0 sg13g2_inv_2
xload_wblb5 load_wblb5 wblb5 vload 0 sg13g2_inv_2
xload_wblb6 load_wblb6 wblb6 vload 0 sg13g2_inv_2
xload_wblb7 load_wblb7 wblb7 vload 0 sg13g2_inv_2
xload_wblb8 load_wblb8 wblb8 vload 0 sg13g2_inv_2
xload_wblb9 load_wblb9 wblb9 vload 0 sg13g2_inv_2
xload_wblb10 load_wblb10 wblb10 vload 0 sg13g2_inv_2
xload_wblb11 load_wblb11 wblb11 vload 0 sg13g2_inv_2
xload_wblb12 load_wblb12 wblb12 vload 0 sg13g2_inv_2
xload_wblb13 load_wblb13 wblb13 vload 0 sg13g2_inv_2
xload_wblb14 load_wblb14 wblb14 vload 0 sg13g2_inv_2
xload_wblb15 load_wblb15 wblb15 vload 0 sg13g2_inv_2
xload_wblb16 load_wblb16 wblb16 vload 0 sg13g2_inv_2
xload_wblb17 load_wblb17 wblb17 vload 0 sg13g2_inv_2
xload_wblb18 load_wblb18 wblb18 vload 0 sg13g2_inv_2
xload_wblb19 load_wblb19 wblb19 vload 0 sg13g2_inv_2
xload_wblb20 load_wblb20 wblb20 vload 0 sg13g2_inv_2
xload_wblb21 load_wblb21 wblb21 vload 0 sg13g2_inv_2
xload_wblb22 load_wblb22 wblb22 vload 0 sg13g2_inv_2
xload_wblb23 load_wblb23 wblb23 vload 0 sg13g2_inv_2
xload_code0 load_code0 code0 vload 0 sg13g2_buf_1
xload_code1 load_code1 code1 vload 0 sg13g2_buf_1
xload_code2 load_code2 code2 vload 0 sg13g2_buf_1
xload_code3 load_code3 code3 vload 0 sg13g2_buf_1
xload_code4 load_code4 code4 vload 0 sg13g2_buf_1
xload_code5 load_code5 code5 vload 0 sg13g2_buf_1
xload_valid load_valid valid vload 0 sg13g2_buf_1
xload_undecided load_undecided undecided vload 0 sg13g2_buf_1
xload_write_ready load_write_ready write_ready vload 0 sg13g2_buf_1

* the operations of 16 cycles after the reset and the first write, as in the mac testbench
.tran 0.5n {3n+(reset_cycles+4+16*operations+2)*period}
.save v(vctrl) v(vclkbuf) i(vvctrl) i(vvclkbuf) v(read) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5)

.control
set num_threads=1
* as in the mac testbench: ngspice otherwise drops trtol to 1 for the cosimulation devices
set xtrtol=7
run

* the mac testbench's window: from a cycle before the first read to the end of the last result
let p_ctrl = -v(vctrl)*i(vvctrl)
let p_clkbuf = -v(vclkbuf)*i(vvclkbuf)
meas tran t_read when v(read)=0.5 rise=1
let t_first = t_read - period
meas tran t_last when v(valid)=0.5 fall=$&operations
meas tran ctrl_w avg p_ctrl from=$&t_first to=$&t_last
meas tran clkbuf_w avg p_clkbuf from=$&t_first to=$&t_last
let controller_core_mw = 1000*ctrl_w
let controller_clock_buffer_mw = 1000*clkbuf_w
let operations_measured = operations
print controller_core_mw controller_clock_buffer_mw operations_measured

set wr_singlescale
set wr_vecnames
wrdata controller.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end

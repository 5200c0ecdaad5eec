recovery: eight operations that put a small residue after a large one of the other sign

.param fclk_mhz=250
.param period={1u/fclk_mhz}
.param reset_cycles=32
.csparam period={period}
* The controller's constraints (flow/controller.sdc) let an output launched on the rising edge
* reach its column pin up to 1.0 ns after that edge, and the activation signs and the write
* bitlines up to a cycle less 1.0 ns. Every column output arrives that late here: the bridges,
* the 80 ps ramp and the wire add about 90 ps to the cosimulation delay.
.param arrival=1.0n
.param launch={arrival-90p}
.param late_arrival=3.0n
.param late={late_arrival-arrival}
.csparam half_vddd={vddd/2}

.include $ROOT/benches/column_rig.spice
.include $ROOT/benches/controller_wires.spice
.model driver d_cosim simulation="ivlng" delay={launch} sim_args=["$ROOT/build/controller/recovery_driver.vvp"]

* eight operations of 16 cycles after four cycles of reset and the first write
.tran 0.5n {3n+(reset_cycles+4+16*8+2)*period}
.save v(valid) v(undecided) v(wwl) v(reset) v(read) v(xcolumn.cl) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11)
+ v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wbl16) v(wbl17) v(wbl18) v(wbl19) v(wbl20) v(wbl21) v(wbl22) v(wbl23)
+ v(xcolumn.xunit0.xbit0.q) v(xcolumn.xunit0.xbit1.q) v(xcolumn.xunit0.xbit2.q) v(xcolumn.xunit1.xbit0.q)
+ v(xcolumn.xunit1.xbit1.q) v(xcolumn.xunit1.xbit2.q) v(xcolumn.xunit2.xbit0.q) v(xcolumn.xunit2.xbit1.q)
+ v(xcolumn.xunit2.xbit2.q) v(xcolumn.xunit3.xbit0.q) v(xcolumn.xunit3.xbit1.q) v(xcolumn.xunit3.xbit2.q)
+ v(xcolumn.xunit4.xbit0.q) v(xcolumn.xunit4.xbit1.q) v(xcolumn.xunit4.xbit2.q) v(xcolumn.xunit5.xbit0.q)
+ v(xcolumn.xunit5.xbit1.q) v(xcolumn.xunit5.xbit2.q) v(xcolumn.xunit6.xbit0.q) v(xcolumn.xunit6.xbit1.q)
+ v(xcolumn.xunit6.xbit2.q) v(xcolumn.xunit7.xbit0.q) v(xcolumn.xunit7.xbit1.q) v(xcolumn.xunit7.xbit2.q)
+ v(clk_in)

.control
* ngspice otherwise drops trtol to 1 for the cosimulation devices, which costs twice the time steps
set xtrtol=7
* The supply ramp needs the default tolerances; after it, reltol 2e-3 takes 30 % fewer time points
* and moved the column line by at most 0.42 mV (doc/failures/simulator-tolerances.rst).
stop when time > 4n
run
delete all
option reltol=2e-3
resume

* arrival of a column output at its pin after the clock edge that launched it
meas tran t_read when v(read)=$&half_vddd rise=1
let t_window = t_read - period / 2
meas tran t_edge when v(clk_in)=$&half_vddd rise=1 from=$&t_window
let arrival_ns = (t_read - t_edge) * 1e9
print arrival_ns

* traces for measure/mac.py
set wr_singlescale
set wr_vecnames
let cl = v(xcolumn.cl)
let q0_0 = v(xcolumn.xunit0.xbit0.q)
let q0_1 = v(xcolumn.xunit0.xbit1.q)
let q0_2 = v(xcolumn.xunit0.xbit2.q)
let q1_0 = v(xcolumn.xunit1.xbit0.q)
let q1_1 = v(xcolumn.xunit1.xbit1.q)
let q1_2 = v(xcolumn.xunit1.xbit2.q)
let q2_0 = v(xcolumn.xunit2.xbit0.q)
let q2_1 = v(xcolumn.xunit2.xbit1.q)
let q2_2 = v(xcolumn.xunit2.xbit2.q)
let q3_0 = v(xcolumn.xunit3.xbit0.q)
let q3_1 = v(xcolumn.xunit3.xbit1.q)
let q3_2 = v(xcolumn.xunit3.xbit2.q)
let q4_0 = v(xcolumn.xunit4.xbit0.q)
let q4_1 = v(xcolumn.xunit4.xbit1.q)
let q4_2 = v(xcolumn.xunit4.xbit2.q)
let q5_0 = v(xcolumn.xunit5.xbit0.q)
let q5_1 = v(xcolumn.xunit5.xbit1.q)
let q5_2 = v(xcolumn.xunit5.xbit2.q)
let q6_0 = v(xcolumn.xunit6.xbit0.q)
let q6_1 = v(xcolumn.xunit6.xbit1.q)
let q6_2 = v(xcolumn.xunit6.xbit2.q)
let q7_0 = v(xcolumn.xunit7.xbit0.q)
let q7_1 = v(xcolumn.xunit7.xbit1.q)
let q7_2 = v(xcolumn.xunit7.xbit2.q)
wrdata mac.txt v(valid) v(undecided) v(wwl) cl v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(wbl0) v(wbl1) v(wbl2) v(wbl3) v(wbl4) v(wbl5) v(wbl6) v(wbl7) v(wbl8) v(wbl9) v(wbl10) v(wbl11) v(wbl12) v(wbl13) v(wbl14) v(wbl15) v(wbl16) v(wbl17) v(wbl18) v(wbl19) v(wbl20) v(wbl21) v(wbl22) v(wbl23) q0_0 q0_1 q0_2 q1_0 q1_1 q1_2 q2_0 q2_1 q2_2 q3_0 q3_1 q3_2 q4_0 q4_1 q4_2 q5_0 q5_1 q5_2 q6_0 q6_1 q6_2 q7_0 q7_1 q7_2
.endc
.end

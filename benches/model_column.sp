model_column: two operations, D = +147 and D = -147, to the fourth cycle of the second search

.param fclk_mhz=250
.param period={1u/fclk_mhz}
.param reset_cycles=0
.csparam period={period}

.include $ROOT/benches/column_rig.spice
.include $ROOT/benches/controller_pins.spice
.model driver d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/controller/model_driver.vvp"]

* The boosted rail starts at its settled level and the reset is that of the write alone, because the rail's
* start-up has its own row and the 32-cycle reset from a supply ramp would double this run. The
* supplies and references are up from the start and the operating point is skipped (uic), so every
* other node starts from 0; the rail's precharge switch would otherwise hold VBST at VREFP until its
* enable rises. With uic a cap_cmim takes its charge from its inner node (1, behind its series
* resistor), so that node is set too. The rail is set with the clock low, flying capacitor A lifted
* onto VBST and B charging, each bootstrap capacitor at its steady voltage with its driving gate at
* 0, and each line driver's cascode bias and VREFN filter at their levels.
.ic v(xcolumn.xlines.vbst)=1.4 v(xcolumn.xlines.xrail.xcr.1)=1.4
+ v(xcolumn.xlines.xrail.top_a)=1.4 v(xcolumn.xlines.xrail.xcfa.1)=1.4 v(xcolumn.xlines.xrail.bottom_a)=1.0
+ v(xcolumn.xlines.xrail.top_b)=1.0 v(xcolumn.xlines.xrail.xcfb.1)=1.0 v(xcolumn.xlines.xrail.bottom_b)=0.6
+ v(xcolumn.xlines.xrail.gout_a)=0.2 v(xcolumn.xlines.xrail.xk4a.1)=0.2
+ v(xcolumn.xlines.xrail.gout_b)=0.2 v(xcolumn.xlines.xrail.xk4b.1)=0.2
+ v(xcolumn.xlines.xrail.gcm_a)=0 v(xcolumn.xlines.xrail.xk2a.1)=0
+ v(xcolumn.xlines.xrail.gcm_b)=0.2 v(xcolumn.xlines.xrail.xk2b.1)=0.2
+ v(xcolumn.xlines.xrail.wait)=1.2 v(xcolumn.xlines.xrail.xcw.1)=1.2
+ v(xcolumn.xlines.xrail.refp)=1.0 v(xcolumn.xlines.xrail.xcp.1)=1.0
+ v(xcolumn.xlines.xrail.cm)=0.6 v(xcolumn.xlines.xrail.xcc.1)=0.6
+ v(vrefp)=1.0 v(xcolumn.xdecouplep.1)=1.0 v(vrefn)=0.2 v(xcolumn.xdecouplen.1)=0.2
+ v(vcm)=0.6 v(xcolumn.xdecouplecm.1)=0.6
+ v(xcolumn.xlines.xholddriver.cascode)=1.0 v(xcolumn.xlines.xholddriver.xxc3.1)=1.0 v(xcolumn.xlines.xholddriver.vrefn_filtered)=0.2 v(xcolumn.xlines.xholddriver.xxc4.1)=0.2
+ v(xcolumn.xlines.xholddummy.cascode)=1.0 v(xcolumn.xlines.xholddummy.xxc3.1)=1.0 v(xcolumn.xlines.xholddummy.vrefn_filtered)=0.2 v(xcolumn.xlines.xholddummy.xxc4.1)=0.2
+ v(xcolumn.xlines.xsharedriver.cascode)=1.0 v(xcolumn.xlines.xsharedriver.xxc3.1)=1.0 v(xcolumn.xlines.xsharedriver.vrefn_filtered)=0.2 v(xcolumn.xlines.xsharedriver.xxc4.1)=0.2
+ v(xcolumn.xlines.xresetdriver.cascode)=1.0 v(xcolumn.xlines.xresetdriver.xxc3.1)=1.0 v(xcolumn.xlines.xresetdriver.vrefn_filtered)=0.2 v(xcolumn.xlines.xresetdriver.xxc4.1)=0.2
+ v(xcolumn.xlines.xresetdummy.cascode)=1.0 v(xcolumn.xlines.xresetdummy.xxc3.1)=1.0 v(xcolumn.xlines.xresetdummy.vrefn_filtered)=0.2 v(xcolumn.xlines.xresetdummy.xxc4.1)=0.2
+ v(xcolumn.xlines.xcolumndriver.cascode)=1.0 v(xcolumn.xlines.xcolumndriver.xxc3.1)=1.0 v(xcolumn.xlines.xcolumndriver.vrefn_filtered)=0.2 v(xcolumn.xlines.xcolumndriver.xxc4.1)=0.2
+ v(xcolumn.xlines.xcolumndummy.cascode)=1.0 v(xcolumn.xlines.xcolumndummy.xxc3.1)=1.0 v(xcolumn.xlines.xcolumndummy.vrefn_filtered)=0.2 v(xcolumn.xlines.xcolumndummy.xxc4.1)=0.2
.csparam supply={vdd}
.csparam logic_supply={vddd}

* write, sixteen cycles of the first operation and twelve and three quarters of the second
.tran 0.5n {3n+period/2+(reset_cycles+1)*period+32*period+3.3n} uic

.control
* ngspice otherwise drops trtol to 1 for the cosimulation devices, which costs twice the time steps
set xtrtol=7
alter @vvdda[pwl] = [ 0 $&supply 1n $&supply ]
alter @vvddd[pwl] = [ 0 $&logic_supply 1n $&logic_supply ]
alter @vvrefp[pwl] = [ 0 1.0 1n 1.0 ]
alter @vvrefn[pwl] = [ 0 0.2 1n 0.2 ]
alter @vvcm[pwl] = [ 0 0.6 1n 0.6 ]
alter @iibias[pwl] = [ 0 20u 1n 20u ]
* the first nanoseconds keep the default tolerances, and the mac testbench's looser one serves after
stop when time > 4n
run
delete all
option reltol=2e-3
resume
set wr_singlescale
set wr_vecnames
let line = v(xcolumn.cl) - v(vcm)
let latch = v(xcolumn.latch_p)
wrdata model_column.txt line v(dummy) latch v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(xcolumn.xlines.vbst)
.endc
.end

model_column: two operations, D = +147 and D = -147, to the second search step of the second

.param fclk_mhz=250
.param period={1u/fclk_mhz}
.param reset_cycles=2
.csparam period={period}

.include $ROOT/benches/column_rig.spice
.model driver d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/controller/model_driver.vvp"]

* The boosted rail starts at its settled level and the reset is two cycles long, because the rail's
* start-up has its own row and a full reset would double this run.
.ic v(xcolumn.xlines.vbst)=1.4 v(xcolumn.xlines.xrail.wait)={vddd}

* reset and write, sixteen cycles of the first operation, ten and a half of the second
.tran 0.5n {3n+period/2+(reset_cycles+1)*period+30.5*period+0.3n}

.control
* ngspice otherwise drops trtol to 1 for the cosimulation devices, which costs twice the time steps
set xtrtol=7
* the supply ramp needs the default tolerances, and the mac testbench's looser one serves after it
stop when time > 4n
run
delete all
option reltol=2e-3
resume
set wr_singlescale
set wr_vecnames
let line = v(xcolumn.cl) - v(vcm)
wrdata model_column.txt line v(dummy) v(latch) v(xcolumn.xlines.vbst)
.endc
.end

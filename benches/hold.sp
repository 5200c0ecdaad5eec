hold: floating dac nodes over a gap, accumulation node and column line over the search

* the rail needs 32 cycles from power-up at ss_cold, as the column's reset does
* Cycle 0 starts on a rising clock edge, as the controller's phases do, so that the rail's transfers
* fall where they fall in an operation.
.param period=4n
.param t0={3n+32*period}
.param edge=100p
.param active=1
.csparam t0={t0}
.csparam period={period}

* supplies and references ramp up from zero, so the operating point is the unpowered circuit
vvdda vdda 0 pwl(0 0 0.5n 0 2.5n {vdd})
vvddd vddd 0 pwl(0 0 0.5n 0 2.5n {vddd})
vvrefp vrefp_source 0 pwl(0 0 0.5n 0 2.5n 1.0)
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 pwl(0 0 0.5n 0 2.5n 0.2)
rvrefn vrefn_source vrefn 100
vvcm vcm_source 0 pwl(0 0 0.5n 0 2.5n 0.6)
rvcm vcm_source vcm 100
iibias vdda ibias pwl(0 0 0.5n 0 2.5n 20u)
ribias vdda ibias 1meg

* weight write before the operation, every unit at w = -3
vwbl wbl_source 0 pwl(0 0 2.5n 0 {2.5n+edge} {vddd})
vwwl wwl_source 0 pwl(0 0 3n 0 {3n+edge} {vddd} 5.5n {vddd} {5.5n+edge} 0)
rwwl wwl_source wwl 50

* clock for the boosted rail, rising at the start of each cycle
vclk clk_source 0 pulse(0 {vddd} {3n} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk_pad 50
xclkbuf clk clk_pad vddd 0 sg13g2_buf_1

* operation from cycle 0 at t0, no controller
vreset reset_source 0 pwl(0 {vddd} {t0+period} {vddd} {t0+period+edge} 0)
rreset reset_source reset 50
vread read_source 0 pwl(0 0 {t0+period} 0 {t0+period+edge} {vddd} {t0+2*period} {vddd} {t0+2*period+edge} 0)
rread read_source read 50
vcharge charge_source 0 pwl(0 0
+ {t0+2*period} 0 {t0+2*period+edge} {vddd} {t0+3*period} {vddd} {t0+3*period+edge} 0
+ {t0+4*period} 0 {t0+4*period+edge} {vddd} {t0+5*period} {vddd} {t0+5*period+edge} 0
+ {t0+6*period} 0 {t0+6*period+edge} {vddd} {t0+7*period} {vddd} {t0+7*period+edge} 0)
rcharge charge_source charge 50
vshare share_source 0 pwl(0 0
+ {t0+3*period} 0 {t0+3*period+edge} {vddd} {t0+4*period} {vddd} {t0+4*period+edge} 0
+ {t0+5*period} 0 {t0+5*period+edge} {vddd} {t0+6*period} {vddd} {t0+6*period+edge} 0
+ {t0+7*period} 0 {t0+7*period+edge} {vddd} {t0+8*period} {vddd} {t0+8*period+edge} 0)
rshare share_source share 50
vautozero autozero_source 0 pwl(0 0 {t0} 0 {t0+edge} {vddd} {t0+8*period} {vddd} {t0+8*period+edge} 0)
rautozero autozero_source autozero 50
vcolumn column_source 0 pwl(0 0 {t0+8.5*period} 0 {t0+8.5*period+edge} {vddd})
rcolumn column_source column 50
vdummy dummy_source 0 pwl(0 0 {t0+9*period} 0 {t0+9*period+edge} {vddd})
rdummy dummy_source dummy 50

* readout code held at 6'b100000 through the search
vdac5 dac5_source 0 pwl(0 0 3n 0 {3n+edge} {vddd})
rdac5 dac5_source dac5 50

* activation bits 0 to 2 of every unit, positive, none when active is 0
vxbit xbit_source 0 pwl(0 0 {t0+1.5*period} 0 {t0+1.5*period+edge} {active*vddd}
+ {t0+7.5*period} {active*vddd} {t0+7.5*period+edge} 0)
rxbit0 xbit_source xbit0 50
rxbit1 xbit_source xbit1 50
rxbit2 xbit_source xbit2 50
rxbit3 xbit_source xbit3 50
rxbit4 xbit_source xbit4 50
rxbit5 xbit_source xbit5 50
rxbit6 xbit_source xbit6 50
rxbit7 xbit_source xbit7 50

* inputs held low: search, step, dac4 to dac0, xsign, wblb
vlow low_source 0 0
rsearch low_source search 50
rstep low_source step 50
rdac4 low_source dac4 50
rdac3 low_source dac3 50
rdac2 low_source dac2 50
rdac1 low_source dac1 50
rdac0 low_source dac0 50
rxsign0 low_source xsign0 50
rxsign1 low_source xsign1 50
rxsign2 low_source xsign2 50
rxsign3 low_source xsign3 50
rxsign4 low_source xsign4 50
rxsign5 low_source xsign5 50
rxsign6 low_source xsign6 50
rxsign7 low_source xsign7 50

rwbl0 wbl_source wbl0 50
rwbl1 wbl_source wbl1 50
rwbl2 wbl_source wbl2 50
rwbl3 wbl_source wbl3 50
rwbl4 wbl_source wbl4 50
rwbl5 wbl_source wbl5 50
rwbl6 wbl_source wbl6 50
rwbl7 wbl_source wbl7 50
rwbl8 wbl_source wbl8 50
rwbl9 wbl_source wbl9 50
rwbl10 wbl_source wbl10 50
rwbl11 wbl_source wbl11 50
rwbl12 wbl_source wbl12 50
rwbl13 wbl_source wbl13 50
rwbl14 wbl_source wbl14 50
rwbl15 wbl_source wbl15 50
rwbl16 wbl_source wbl16 50
rwbl17 wbl_source wbl17 50
rwbl18 wbl_source wbl18 50
rwbl19 wbl_source wbl19 50
rwbl20 wbl_source wbl20 50
rwbl21 wbl_source wbl21 50
rwbl22 wbl_source wbl22 50
rwbl23 wbl_source wbl23 50
rwblb0 low_source wblb0 50
rwblb1 low_source wblb1 50
rwblb2 low_source wblb2 50
rwblb3 low_source wblb3 50
rwblb4 low_source wblb4 50
rwblb5 low_source wblb5 50
rwblb6 low_source wblb6 50
rwblb7 low_source wblb7 50
rwblb8 low_source wblb8 50
rwblb9 low_source wblb9 50
rwblb10 low_source wblb10 50
rwblb11 low_source wblb11 50
rwblb12 low_source wblb12 50
rwblb13 low_source wblb13 50
rwblb14 low_source wblb14 50
rwblb15 low_source wblb15 50
rwblb16 low_source wblb16 50
rwblb17 low_source wblb17 50
rwblb18 low_source wblb18 50
rwblb19 low_source wblb19 50
rwblb20 low_source wblb20 50
rwblb21 low_source wblb21 50
rwblb22 low_source wblb22 50
rwblb23 low_source wblb23 50

xcolumn vdda vddd 0 vrefp vrefn vcm ibias clk reset read charge share autozero column search dummy dac5 dac4 dac3
+ dac2 dac1 dac0 xbit0 xbit1 xbit2 xbit3 xbit4 xbit5 xbit6 xbit7 xsign0 xsign1 xsign2 xsign3 xsign4 xsign5
+ xsign6 xsign7 wwl wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wbl16 wbl17 wbl18 wbl19 wbl20 wbl21 wbl22 wbl23 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9
+ wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 wblb16 wblb17 wblb18 wblb19 wblb20 wblb21 wblb22 wblb23 step decision column
.include $ROOT/spice/column.spice
.include $ROOT/spice/mac_unit.spice
.include $ROOT/spice/comparator.spice
xdecisionload decision_load decision vddd 0 sg13g2_buf_1

.tran 0.5n {t0+62n}
.save v(vddd) v(vcm) v(xcolumn.cl) v(xcolumn.xunit0.xacc.acc) v(xcolumn.xunit0.dac1) v(xcolumn.xunit0.dac2)
+ v(xcolumn.xunit0.xdac.en1) v(xcolumn.xunit0.xdac.en1_n) v(xcolumn.xunit0.xdac.en2) v(xcolumn.xunit0.xdac.en2_n)
+ v(xcolumn.share_n) v(xcolumn.share_b)

.control
run
meas tran vddd_level find v(vddd) at=5n
let open_level = 0.1*vddd_level
let close_level = 0.9*vddd_level

* Each gap runs from the later of en falling through 10 % and en_n rising through 90 % to the
* earlier of share_b rising through 10 % and share_n falling through 90 %. The boosted n half of the
* share switch leads its p half by about 0.1 ns, so share_n alone would close the window after the
* dac node has already shared. The slow last tenth of en_n still couples into the node inside it.
let worst = 0
let shortest = 1
foreach bit 0 1 2
  let start = t0 + (3 + 2*$bit)*period - 0.5e-9
  meas tran fall1 when v(xcolumn.xunit0.xdac.en1)=$&open_level fall=1 td=$&start
  meas tran rise1 when v(xcolumn.xunit0.xdac.en1_n)=$&close_level rise=1 td=$&start
  meas tran fall2 when v(xcolumn.xunit0.xdac.en2)=$&open_level fall=1 td=$&start
  meas tran rise2 when v(xcolumn.xunit0.xdac.en2_n)=$&close_level rise=1 td=$&start
  meas tran close_n when v(xcolumn.share_b)=$&open_level rise=1 td=$&start
  meas tran close_p when v(xcolumn.share_n)=$&close_level fall=1 td=$&start
  let close = close_p
  if close_n < close_p
    let close = close_n
  end
  let open1 = fall1
  if rise1 > fall1
    let open1 = rise1
  end
  let open2 = fall2
  if rise2 > fall2
    let open2 = rise2
  end
  meas tran dac1_open find v(xcolumn.xunit0.dac1) at=$&open1
  meas tran dac1_close find v(xcolumn.xunit0.dac1) at=$&close
  meas tran dac2_open find v(xcolumn.xunit0.dac2) at=$&open2
  meas tran dac2_close find v(xcolumn.xunit0.dac2) at=$&close
  let change1 = 1000*(dac1_close - dac1_open)
  let change2 = 1000*(dac2_close - dac2_open)
  if abs(change1) > abs(worst)
    let worst = change1
  end
  if abs(change2) > abs(worst)
    let worst = change2
  end
  if close - open1 < shortest
    let shortest = close - open1
  end
  if close - open2 < shortest
    let shortest = close - open2
  end
* a failed measure keeps its old value, so drop each one to make a failure an error
  unlet fall1 rise1 fall2 rise2 close_n close_p close open1 open2 dac1_open dac1_close dac2_open dac2_close
end
let dac_gap_droop_mv = worst
let dac_gap_ns = 1e9*shortest
print dac_gap_droop_mv dac_gap_ns

* Each end of the search window is a mean over half a cycle, one period of the ripple that the
* rail's transfers, one after each clock edge, put on the references and the column line, so that
* the figure does not depend on where in that ripple a sample falls. The first mean starts at the
* first latch edge, because the column line is still settling from the dummy step for about 2 ns
* before it, and the last starts 5.5 cycles later, so the window spans the 22 ns from the first
* latch edge to the end of cycle 14.
let search_start = t0 + 9.5*period
let search_start_end = search_start + period/2
let search_end = t0 + 15*period
let search_end_end = search_end + period/2
meas tran acc_start avg v(xcolumn.xunit0.xacc.acc) from=$&search_start to=$&search_start_end
meas tran acc_end avg v(xcolumn.xunit0.xacc.acc) from=$&search_end to=$&search_end_end
meas tran cl_start avg v(xcolumn.cl) from=$&search_start to=$&search_start_end
meas tran cl_end avg v(xcolumn.cl) from=$&search_end to=$&search_end_end
meas tran vcm_level avg v(vcm) from=$&search_start to=$&search_start_end
let cl_offset_mv = 1000*(cl_start - vcm_level)
let acc_search_droop_mv = 1000*(acc_end - acc_start)
let cl_search_droop_mv = 1000*(cl_end - cl_start)
let leakage_lsb = acc_search_droop_mv/5.7
print cl_offset_mv acc_search_droop_mv cl_search_droop_mv leakage_lsb

* share of the column line that the accumulation nodes take, from this run's large step
let before = t0 + 8.5*period - 0.05e-9
let after = t0 + 9*period - 0.05e-9
meas tran share_acc find v(xcolumn.xunit0.xacc.acc) at=$&before
meas tran share_before find v(xcolumn.cl) at=$&before
meas tran share_after find v(xcolumn.cl) at=$&after
let acc_share = (share_after - share_before)/(share_acc - share_before)
print acc_share

* vectors stay with their run, so carry these into the next one as variables
set acc_share_value = $&acc_share
set before_time = $&before
set after_time = $&after
let stop = t0 + 9*period
set stop_time = $&stop

* second run with no activation bits, so the accumulation nodes hold only their own channel charge
alterparam active=0
reset
tran 0.5n $stop_time
meas tran acc_before find v(xcolumn.xunit0.xacc.acc) at=$before_time
meas tran cl_before find v(xcolumn.cl) at=$before_time
meas tran cl_after find v(xcolumn.cl) at=$after_time
meas tran vcm_before find v(vcm) at=$before_time
let acc_offset_mv = 1000*(acc_before - vcm_before)
let cl_before_offset_mv = 1000*(cl_before - vcm_before)
let column_step_mv = 1000*(cl_after - cl_before)
let column_charge_mv = column_step_mv - $acc_share_value*(acc_offset_mv - cl_before_offset_mv)
print acc_offset_mv cl_before_offset_mv column_step_mv column_charge_mv
.endc
.end

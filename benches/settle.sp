settle: one unit with its real lines and loads, residual of each phase at its end

* the rail needs 32 cycles from power-up at ss_cold, as the column's reset does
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
xdecouplep vrefp 0 cap_cmim w=36u l=36u
xdecouplen vrefn 0 cap_cmim w=36u l=36u
xdecouplecm vcm 0 cap_cmim w=36u l=36u

* clock through 50 ohm into a kit buffer, rising at the start of each cycle
vclk clk_source 0 pulse(0 {vddd} {3n} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk_pad 50
xclkbuf clk clk_pad vddd 0 sg13g2_buf_1

* phase requests as the controller makes them, each through 50 ohm into a kit buffer
vreset reset_source 0 pwl(0 {vddd} {t0+period} {vddd} {t0+period+edge} 0)
vcharge charge_source 0 pwl(0 0
+ {t0+2*period} 0 {t0+2*period+edge} {vddd} {t0+3*period} {vddd} {t0+3*period+edge} 0
+ {t0+4*period} 0 {t0+4*period+edge} {vddd} {t0+5*period} {vddd} {t0+5*period+edge} 0
+ {t0+6*period} 0 {t0+6*period+edge} {vddd} {t0+7*period} {vddd} {t0+7*period+edge} 0)
vshare share_source 0 pwl(0 0
+ {t0+3*period} 0 {t0+3*period+edge} {vddd} {t0+4*period} {vddd} {t0+4*period+edge} 0
+ {t0+5*period} 0 {t0+5*period+edge} {vddd} {t0+6*period} {vddd} {t0+6*period+edge} 0
+ {t0+7*period} 0 {t0+7*period+edge} {vddd} {t0+8*period} {vddd} {t0+8*period+edge} 0)
vcolumn column_source 0 pwl(0 0 {t0+8.5*period} 0 {t0+8.5*period+edge} {vddd})
vautozero autozero_source 0 pwl(0 0 {t0} 0 {t0+edge} {vddd} {t0+8*period} {vddd} {t0+8*period+edge} 0)
vdummy dummy_source 0 pwl(0 0 {t0+9*period} 0 {t0+9*period+edge} {vddd})
vlatch latch_source 0 pwl(0 0
+ {t0+9.5*period} 0 {t0+9.5*period+edge} {vddd} {t0+10*period} {vddd} {t0+10*period+edge} 0
+ {t0+10.5*period} 0 {t0+10.5*period+edge} {vddd} {t0+11*period} {vddd} {t0+11*period+edge} 0
+ {t0+11.5*period} 0 {t0+11.5*period+edge} {vddd} {t0+12*period} {vddd} {t0+12*period+edge} 0
+ {t0+12.5*period} 0 {t0+12.5*period+edge} {vddd} {t0+13*period} {vddd} {t0+13*period+edge} 0
+ {t0+13.5*period} 0 {t0+13.5*period+edge} {vddd} {t0+14*period} {vddd} {t0+14*period+edge} 0
+ {t0+14.5*period} 0 {t0+14.5*period+edge} {vddd} {t0+15*period} {vddd} {t0+15*period+edge} 0)
* preamplifier clear, low for 0.5 ns from each new trial word as the column gives it
vclear clear_source 0 pwl(0 {vddd}
+ {t0+9*period} {vddd} {t0+9*period+edge} 0 {t0+9*period+0.5n} 0 {t0+9*period+0.5n+edge} {vddd}
+ {t0+10*period} {vddd} {t0+10*period+edge} 0 {t0+10*period+0.5n} 0 {t0+10*period+0.5n+edge} {vddd}
+ {t0+11*period} {vddd} {t0+11*period+edge} 0 {t0+11*period+0.5n} 0 {t0+11*period+0.5n+edge} {vddd}
+ {t0+12*period} {vddd} {t0+12*period+edge} 0 {t0+12*period+0.5n} 0 {t0+12*period+0.5n+edge} {vddd}
+ {t0+13*period} {vddd} {t0+13*period+edge} 0 {t0+13*period+0.5n} 0 {t0+13*period+0.5n+edge} {vddd}
+ {t0+14*period} {vddd} {t0+14*period+edge} 0 {t0+14*period+0.5n} 0 {t0+14*period+0.5n+edge} {vddd})
rreset reset_source reset_pad 50
rcharge charge_source charge_pad 50
rshare share_source share_pad 50
rcolumn column_source column_pad 50
rautozero autozero_source autozero_pad 50
rdummy dummy_source dummy_pad 50
rlatch latch_source latch_pad 50
rclear clear_source clear_pad 50
xresetbuf reset reset_pad vddd 0 sg13g2_buf_1
xchargebuf charge charge_pad vddd 0 sg13g2_buf_1
xsharebuf share share_pad vddd 0 sg13g2_buf_1
xcolumnbuf column column_pad vddd 0 sg13g2_buf_1
xautozerobuf autozero autozero_pad vddd 0 sg13g2_buf_2
xdummybuf dummy dummy_pad vddd 0 sg13g2_buf_1
xlatchbuf latch latch_pad vddd 0 sg13g2_buf_4
xclearbuf clear_n clear_pad vddd 0 sg13g2_buf_1

* search path of code 36, one dac bit a line; probe raises dac3 at the dummy's edge in the lsb run
.param probe=0
vdac5 dac5_source 0 pwl(0 0 2.5n 0 {2.5n+edge} {vddd})
vdac4 dac4_source 0 pwl(0 0 {t0+10*period} 0 {t0+10*period+edge} {vddd} {t0+11*period} {vddd} {t0+11*period+edge} 0)
vdac3 dac3_source 0 pwl(0 0 {t0+9*period} 0 {t0+9*period+edge} {probe*vddd} {t0+11*period} {probe*vddd}
+ {t0+11*period+edge} {vddd} {t0+12*period} {vddd} {t0+12*period+edge} 0)
vdac2 dac2_source 0 pwl(0 0 {t0+12*period} 0 {t0+12*period+edge} {vddd})
vdac1 dac1_source 0 pwl(0 0 {t0+13*period} 0 {t0+13*period+edge} {vddd} {t0+14*period} {vddd} {t0+14*period+edge} 0)
vdac0 dac0_source 0 pwl(0 0 {t0+14*period} 0 {t0+14*period+edge} {vddd} {t0+15*period} {vddd} {t0+15*period+edge} 0)
rdac5 dac5_source dac5_pad 50
rdac4 dac4_source dac4_pad 50
rdac3 dac3_source dac3_pad 50
rdac2 dac2_source dac2_pad 50
rdac1 dac1_source dac1_pad 50
rdac0 dac0_source dac0_pad 50
xdacbuf5 dac5 dac5_pad vddd 0 sg13g2_buf_4
xdacbuf4 dac4 dac4_pad vddd 0 sg13g2_buf_2
xdacbuf3 dac3 dac3_pad vddd 0 sg13g2_buf_1
xdacbuf2 dac2 dac2_pad vddd 0 sg13g2_buf_1
xdacbuf1 dac1 dac1_pad vddd 0 sg13g2_buf_1
xdacbuf0 dac0 dac0_pad vddd 0 sg13g2_buf_1

* activation of unit 0: x = +7, bits on the falling edges of cycles 1 and 7
vxbit xbit_source 0 pwl(0 0 {t0+1.5*period} 0 {t0+1.5*period+edge} {vddd} {t0+7.5*period} {vddd} {t0+7.5*period+edge} 0)
rxbit xbit_source xbit_pad 50
xxbitbuf xbit xbit_pad vddd 0 sg13g2_buf_1
vlow low_pad 0 0
xxsignbuf xsign low_pad vddd 0 sg13g2_buf_1

* weights from read-sense level buffers: unit 0 holds w = +3 and unit 1 w = -3, so that their dac
* nodes go to vrefp and vrefn; the six others hold w = 0, and all eight do in the zero-weight run
vbit bit_source 0 pwl(0 0 0.5n 0 2.5n {active*vdd})
xbitbuf bit bit_source vdda 0 sg13g2_buf_2
xzerobuf zero low_pad vdda 0 sg13g2_buf_1

* lines, rail and drivers as in the column
xlines clk reset charge share column charge_p hold_b hold_bn share_n share_b reset_b reset_bn column_p column_n
+ column_b column_bn vrefp vcm vrefn vdda vddd 0 unit_lines

* eight units on the same lines and column line
xdac0 bit bit zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_0 d2_0 vdda 0 weight_dac
xacc0 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_0 d2_0 vcm cl vdda 0 accumulator
xdac1 bit bit bit xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_1 d2_1 vdda 0 weight_dac
xacc1 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_1 d2_1 vcm cl vdda 0 accumulator
xdac2 zero zero zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_2 d2_2 vdda 0 weight_dac
xacc2 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_2 d2_2 vcm cl vdda 0 accumulator
xdac3 zero zero zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_3 d2_3 vdda 0 weight_dac
xacc3 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_3 d2_3 vcm cl vdda 0 accumulator
xdac4 zero zero zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_4 d2_4 vdda 0 weight_dac
xacc4 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_4 d2_4 vcm cl vdda 0 accumulator
xdac5 zero zero zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_5 d2_5 vdda 0 weight_dac
xacc5 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_5 d2_5 vcm cl vdda 0 accumulator
xdac6 zero zero zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_6 d2_6 vdda 0 weight_dac
xacc6 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_6 d2_6 vcm cl vdda 0 accumulator
xdac7 zero zero zero xbit xsign charge_p hold_b hold_bn vrefp vrefn vcm d1_7 d2_7 vdda 0 weight_dac
xacc7 share_n share_b reset_b reset_bn column_p column_n column_b column_bn d1_7 d2_7 vcm cl vdda 0 accumulator
xwirecl cl 0 cparasitic c=10f

* readout dac and comparator on the column line
xreadout cl dac5 dac4 dac3 dac2 dac1 dac0 dummy vrefp vrefn vcm vdda 0 readout_dac
xcomparator cl vcm autozero latch clear_n ibias decision vdda 0 comparator
xdecisionload decision_load decision vddd 0 sg13g2_buf_1

.include $ROOT/spice/column.spice
.include $ROOT/spice/comparator.spice

.tran 0.5n {t0+15*period}
.save v(vddd) v(vcm) v(vrefp) v(vrefn) v(cl) v(d1_0) v(d2_0) v(xacc0.acc) v(hold_b) v(share_b) v(share_n) v(charge_p)
+ v(d1_1) v(d2_1) v(xacc1.acc) v(xdac0.en1) v(xdac0.en2) v(xdac1.en1) v(xdac1.en2)
+ v(xlines.vbst) v(xlines.hold_in)

.control
set num_threads=1
* Residuals are charges still to move at the end of each phase, in LSB of charge on the column line,
* 2 VR Cu with Cu = 6.32 fF. Node capacitances are those of the leaves at tt with their switches off.
let q_lsb = 2*0.4*6.32e-15
let c1 = 19.2e-15
let c2 = 38.3e-15
let cacc = 57.5e-15

let worst = 0
let gap_low = 1
let gap_high = 0
let ripple = 0
let zero_offset_v = 0
let zero_line = 0

run
meas tran vddd_level find v(vddd) at=5n
let select_level = 0.9*vddd_level
let share_level = 0.1*vddd_level
let logic_level = 0.5*vddd_level

* unit 0 charges to vrefp, unit 1 to vrefn
foreach unit 0 1
  foreach cycle 2 4 6
    let start = t0 + $cycle*period
    let next = start + period
* each phase is read as its line is about to leave the on level, before its switches move
    meas tran hold_end when v(hold_b)=0.7 fall=1 td=$&start
    meas tran hold_leave when v(xlines.hold_in)=$&logic_level fall=1 td=$&start
    meas tran select_leave when v(charge_p)=$&select_level fall=1 td=$&start
    meas tran share_leave when v(share_n)=$&share_level rise=1 td=$&next
    meas tran select_start when v(xdac{$unit}.en2)=0.6 rise=1 td=$&start
    meas tran select_end1 when v(xdac{$unit}.en1)=0.6 fall=1 td=$&start
    meas tran select_end2 when v(xdac{$unit}.en2)=0.6 fall=1 td=$&start
    meas tran share_start_n when v(share_b)=0.7 rise=1 td=$&start
    meas tran share_start_p when v(share_n)=0.6 fall=1 td=$&start
    meas tran share_end_n when v(share_b)=0.7 fall=1 td=$&next
    meas tran share_end_p when v(share_n)=0.6 rise=1 td=$&next
    meas tran hold_start when v(hold_b)=0.7 rise=1 td=$&next
    meas tran d1_hold find v(d1_$unit) at=$&hold_leave
    meas tran d2_hold find v(d2_$unit) at=$&hold_leave
    meas tran cm_hold find v(vcm) at=$&hold_leave
    let select_end = select_end1
    if select_end2 > select_end1
      let select_end = select_end2
    end
    meas tran d1_select find v(d1_$unit) at=$&select_leave
    meas tran d2_select find v(d2_$unit) at=$&select_leave
    if $unit = 0
      meas tran reference find v(vrefp) at=$&select_leave
    else
      meas tran reference find v(vrefn) at=$&select_leave
    end
    meas tran d1_share find v(d1_$unit) at=$&share_leave
    meas tran d2_share find v(d2_$unit) at=$&share_leave
    meas tran acc_share find v(xacc{$unit}.acc) at=$&share_leave
    let residual_hold = (abs(d1_hold - cm_hold)*c1 + abs(d2_hold - cm_hold)*c2)/q_lsb
    let residual_select = (abs(d1_select - reference)*c1 + abs(d2_select - reference)*c2)/q_lsb
    let residual_share = (abs(d1_share - acc_share)*c1*cacc/(c1 + cacc) + abs(d2_share - acc_share)*c2*cacc/(c2 + cacc))/q_lsb
    print residual_hold residual_select residual_share
    if residual_hold > worst
      let worst = residual_hold
    end
    if residual_select > worst
      let worst = residual_select
    end
    if residual_share > worst
      let worst = residual_share
    end

* gaps: hold to select, select to share, share to hold
    let share_start = share_start_n
    if share_start_p < share_start
      let share_start = share_start_p
    end
    let share_last = share_end_n
    if share_end_p > share_last
      let share_last = share_end_p
    end
    let gap_a = 1e9*(select_start - hold_end)
    let gap_b = 1e9*(share_start - select_end)
    let gap_c = 1e9*(hold_start - share_last)
    print gap_a gap_b gap_c
    foreach gap gap_a gap_b gap_c
      if $gap < gap_low
        let gap_low = $gap
      end
      if $gap > gap_high
        let gap_high = $gap
      end
    end
* a measure that finds nothing in a later cycle must fail, not leave the last cycle's value
    unlet hold_end hold_leave select_leave share_leave select_start select_end1 select_end2 share_start_n share_start_p share_end_n share_end_p hold_start
    unlet d1_hold d2_hold cm_hold d1_select d2_select reference d1_share d2_share acc_share
  end
end

* column phase at each latch edge, all eight units taken to lag as the slower of units 0 and 1
let release = t0 + 8*period + 0.3e-9
meas tran cm_release find v(vcm) at=$&release
foreach cycle 9 10 11 12 13 14
  let edge_time = t0 + ($cycle + 0.5)*period + 0.05e-9
  meas tran acc0_edge find v(xacc0.acc) at=$&edge_time
  meas tran acc1_edge find v(xacc1.acc) at=$&edge_time
  meas tran cl_edge find v(cl) at=$&edge_time
  meas tran cm_edge find v(vcm) at=$&edge_time
  let residual_column = 8*abs(acc0_edge - cl_edge)*cacc/q_lsb
  if 8*abs(acc1_edge - cl_edge)*cacc/q_lsb > residual_column
    let residual_column = 8*abs(acc1_edge - cl_edge)*cacc/q_lsb
  end
  print residual_column
  if residual_column > worst
    let worst = residual_column
  end
  if abs(cm_edge - cm_release) > ripple
    let ripple = abs(cm_edge - cm_release)
  end
  unlet acc0_edge acc1_edge cl_edge cm_edge
end
meas tran vbst_min_v min v(xlines.vbst) from=$&t0 to=$&edge_time
meas tran vbst_max_v max v(xlines.vbst) from=$&t0 to=$&edge_time

let residual_lsb = worst
let gap_min_ns = gap_low
let gap_max_ns = gap_high
let vcm_ripple_mv = 1000*ripple
print residual_lsb gap_min_ns gap_max_ns vcm_ripple_mv

* zero weight in every unit, three bits and the column share
* acc_offset_mv is a unit's node and release_offset_mv the column line, both just before the column
* switches close; the second comes from the comparator's auto-zero release
alterparam active=0
reset
let stop = t0 + 9.5*period
tran 0.5n $&stop
let open_end = t0 + 8.5*period - 0.05e-9
meas tran acc_open find v(xacc0.acc) at=$&open_end
meas tran cl_open find v(cl) at=$&open_end
meas tran cm_open find v(vcm) at=$&open_end
let acc_offset_mv = 1000*(acc_open - cm_open)
let release_offset_mv = 1000*(cl_open - cm_open)
print acc_offset_mv release_offset_mv
let before = t0 + 9*period - 0.05e-9
let read = t0 + 9.5*period - 0.05e-9
meas tran cl_before find v(cl) at=$&before
meas tran cm_before find v(vcm) at=$&before
meas tran line_read find v(cl) at=$&read
let zero_offset_v = cl_before - cm_before
let zero_line = line_read

* The lsb is an eighth of the step, downward, that dac3 makes on the column line, read just before
* the first latch edge against the zero-weight run at the same instant. Two readings within one run
* are not used, because VCM and the references jump by up to 13 mV twice a cycle.
alterparam probe=1
reset
let stop = t0 + 9.5*period
tran 0.5n $&stop
let read = t0 + 9.5*period - 0.05e-9
meas tran line_probe find v(cl) at=$&read
let lsb_v = abs(line_probe - zero_line)/8
let zero_offset_lsb = zero_offset_v/lsb_v
print lsb_v zero_offset_lsb
.endc
.end

comparator decision delay from the latch clock, half an lsb either side of its trip point
.include $ROOT/spice/comparator.spice

.param vfirst=0 vsecond=0
.param tcycle=4n tedge=50p trelease={2*tcycle}
.param tstep={trelease+0.5n} tfirst={trelease+tcycle/2} tflip={tfirst+tcycle/2+0.1n} tsecond={tfirst+tcycle}

* supplies and references as in the offset testbench
vsupply vdd 0 {vdd}
ibias vdd ibias 20u
ribias vdd ibias 1meg
vreference reference 0 0.6
rreference reference vcm 100
xdecouple vcm 0 cap_cmim w=36u l=36u m=1

vautozero autozero_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
rautozero autozero_source autozero 1k
vlatch latch_source 0 pwl(0 0 {tfirst} 0 {tfirst+tedge} {vdd} {tfirst+tcycle/2} {vdd} {tfirst+tcycle/2+tedge} 0
+ {tsecond} 0 {tsecond+tedge} {vdd} {tsecond+tcycle/2} {vdd} {tsecond+tcycle/2+tedge} 0)
rlatch latch_source latch 1k
* The column clears the preamplifier from the end of each latch pulse, or from the first input
* step, until the new trial word has moved the line. Here the clear ends 0.6 ns before the latch
* edge, where the column leaves 0.85 ns or more.
.param twindow=0.6n
vclear clear_source 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {tfirst-twindow} 0 {tfirst-twindow+tedge} {vdd}
+ {tfirst+tcycle/2} {vdd} {tfirst+tcycle/2+tedge} 0 {tsecond-twindow} 0 {tsecond-twindow+tedge} {vdd})
rclear clear_source clear_n 1k

* column line, 560 fF, driven through its own capacitor as the readout dac drives it;
* the latch fires at 10 ns on vfirst and at 14 ns on vsecond, set 1.9 ns before
vdrive drive_source 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vfirst} {tflip} {vfirst} {tflip+tedge} {vsecond})
rdrive drive_source drive 100
xcolumn inp drive cap_cmim w=19.3u l=19.3u m=1

xdut inp vcm autozero latch clear_n ibias decision vdd 0 comparator
.ic v(decision)=0 v(xdut.decision_n)={vdd}

.control
save v(latch) v(decision) v(inp) v(vcm)
let half = 0
let trip = 0
let step = 8m
let above = 1
let below = -1

* trip point of the first decision, eight steps
repeat 8
  alterparam vfirst = $&trip
  alterparam vsecond = $&trip
  reset
  tran 50p 12.5n
  meas tran supply find v(latch) at=11n
  let half = supply / 2
  meas tran decided find v(decision) at=12.5n
  if decided > half
    if trip < above
      let above = trip
    end
    let trip = trip - step
  else
    if trip > below
      let below = trip
    end
    let trip = trip + step
  end
  let step = step / 2
  destroy all
end
let trip = (above + below) / 2

* up half an lsb, then down half an lsb; the line moves 0.8 of the drive
let up = trip + 3.6m
let down = trip - 3.6m
alterparam vfirst = $&up
alterparam vsecond = $&down
reset
tran 20p 18n
let line = v(inp) - v(vcm)
meas tran line_first find line at=10n
meas tran line_second find line at=14n
meas tran rise_delay trig v(latch) val=$&half rise=1 targ v(decision) val=$&half rise=1
meas tran fall_delay trig v(latch) val=$&half rise=2 targ v(decision) val=$&half fall=1
let decision_delay_ns = max(rise_delay, fall_delay) * 1e9
let step_mv = (line_first - line_second) * 1000
let trip_mv = trip * 1000
print decision_delay_ns step_mv trip_mv
.endc
.end

decision memory: trip point of a decision after a first input of either sign, small or the largest of a search
.include $ROOT/spice/comparator.spice

.param vfirst=0 vsecond=0
.param tcycle=4n tedge=50p trelease={2*tcycle}
.param tstep={trelease+0.5n} tfirst={trelease+tcycle/2} tsecond={tfirst+tcycle}
* The second input arrives 1.15 ns after the first latch pulse ends, later than the column's trial
* word, and the clear ends 0.6 ns before the second latch edge, where the column leaves 0.85 ns or
* more, so that both the clear after the input and the window are shorter than in the column.
.param tflip={tfirst+tcycle/2+1.15n} twindow=0.6n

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
vclear clear_source 0 pwl(0 {vdd} {tstep} {vdd} {tstep+tedge} 0 {tfirst-twindow} 0 {tfirst-twindow+tedge} {vdd}
+ {tfirst+tcycle/2} {vdd} {tfirst+tcycle/2+tedge} 0 {tsecond-twindow} 0 {tsecond-twindow+tedge} {vdd})
rclear clear_source clear_n 1k

* column line, 560 fF, moved through its own capacitor as the readout dac moves it; the line
* takes 0.8 of the drive
vdrive drive_source 0 pwl(0 0 {tstep} 0 {tstep+tedge} {vfirst} {tflip} {vfirst} {tflip+tedge} {vsecond})
rdrive drive_source drive 100
xcolumn inp drive cap_cmim w=19.3u l=19.3u m=1

xdut inp vcm autozero latch clear_n ibias decision vdd 0 comparator
.ic v(decision)=0 v(xdut.decision_n)={vdd}

.control
save v(latch) v(decision) v(inp) v(vcm)
* first inputs in drive: half an LSB and the largest residue of a search (140 mV on the line),
* each of both signs
let firsts = vector(4)
let firsts[0] = 3.6m
let firsts[1] = -3.6m
let firsts[2] = 175m
let firsts[3] = -175m
let trips = vector(4)
let index = 0
repeat 4
  let first = firsts[index]
  let trip = 0
  let step = 16m
  let above = 1
  let below = -1
  repeat 10
    alterparam vfirst = $&first
    alterparam vsecond = $&trip
    reset
    tran 50p 16.5n
    meas tran decided find v(decision) at=16.4n
    meas tran supply find v(latch) at=15n
    if decided > supply / 2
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
  if above > 0.5 | below < -0.5
    echo error: the second trip point lies beyond the search range
    quit 1
  end
  * the trip point on the line at the second latch edge
  let middle = (above + below) / 2
  alterparam vfirst = $&first
  alterparam vsecond = $&middle
  reset
  tran 50p 16.5n
  let line = v(inp) - v(vcm)
  meas tran line_trip find line at=14n
  let trips[index] = line_trip
  destroy all
  let index = index + 1
end

* the trip point after the largest input of either sign, from the mean after half an LSB
let small_mv = 500 * (trips[0] + trips[1])
let shift_positive_mv = 1000 * trips[2] - small_mv
let shift_negative_mv = 1000 * trips[3] - small_mv
let shift_mv = abs(shift_positive_mv)
if abs(shift_negative_mv) > shift_mv
  let shift_mv = abs(shift_negative_mv)
end
print small_mv shift_positive_mv shift_negative_mv shift_mv
.endc
.end

comparator offset by successive approximation, before and after autozero
.include $ROOT/spice/comparator.spice

.param vin=0 vlone=0 vkick=0
.param tcycle=4n tedge=50p trelease={2*tcycle}
* The controller's search and step reach the column up to 1.0 ns after the clock edge, and the
* trial word moves the line about 0.15 ns later through its buffer and the readout DAC.
.param arrival=1.0n tstep={trelease+arrival+0.15n}

* supplies and references
vsupply vdd 0 {vdd}
* ibias source with 1 Mohm output resistance, counted in the supply current
ibias vdd ibias 20u
ribias vdd ibias 1meg
vreference reference 0 0.6
rreference reference vcm 100
xdecouple vcm 0 cap_cmim w=36u l=36u m=1

* control lines through an estimated buffer output resistance
vautozero autozero_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+tedge} 0)
rautozero autozero_source autozero 1k
vsearch search_source 0 pwl(0 0 {trelease+arrival} 0 {trelease+arrival+tedge} {vdd})
rsearch search_source search 1k
vstep step_source 0 pwl(0 0 {trelease+arrival} 0 {trelease+arrival+tedge} {vdd})
rstep step_source step 1k

* clock through 50 ohm, the edge that the arrival counts from; it falls at trelease + tcycle/2
vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {tcycle/2-tedge} {tcycle})
rclk clk_source clk 50

* latch clock and clear made by the column's own cells, so that the window between the end of the
* clear and the latch edge is the column's at every corner
xlatchgate latch_gated clk search vdd 0 sg13g2_nor2b_1
xlatchbuf latch latch_gated vdd 0 sg13g2_buf_4
xstepdelay step_late step vdd 0 sg13g2_dlygate4sd1_1
xstepheld step_held step_late clk vdd vdd 0 sg13g2_dllrq_1
xstepsame step_same step_late step_held vdd 0 sg13g2_xnor2_1
xclear clear_n clk search step_same vdd 0 sg13g2_nand3_1

* column line, 560 fF, moved through its own capacitor as the readout DAC would move it
* vkick throws the line off vcm at the start to show the autozero switch settling it.
vdrive drive_source 0 pwl(0 0 0.1n 0 {0.1n+tedge} {vkick} {tstep} {vkick} {tstep+tedge} {vkick+vin})
rdrive drive_source drive 100
xcolumn inp drive cap_cmim w=19.3u l=19.3u m=1

xdut inp vcm autozero latch clear_n ibias decision vdd 0 comparator

* second latch for its own trip point, at the hold bias of the first
vlone_p lone_source_p 0 {0.6+vlone/2}
vlone_n lone_source_n 0 {0.6-vlone/2}
rlone_p lone_source_p lone_p 1k
rlone_n lone_source_n lone_n 1k
xlone lone_p lone_n latch lone_out lone_out_n vdd 0 latch

* both sr latches start at 0
.ic v(decision)=0 v(xdut.decision_n)={vdd} v(lone_out)=0 v(lone_out_n)={vdd}

.control
save v(vdd) v(inp) v(vcm) v(latch) v(decision) v(lone_out) v(xdut.amp_p) v(xdut.amp_n) v(xdut.hold_p) v(xdut.hold_n) vsupply#branch
let half_supply = 0
let rail = 0

* Times below repeat the release (8n) and the read (12.5n) because .control cannot read .param
* values; the line is read at the latch edge.

* search state, made before the first run so that it outlives each run's plot
let vin_try = 0
let vin_step = 16m
let latch_try = 0
let latch_step = 64m
let above = 1
let below = -1
let latch_above = 1
let latch_below = -1
let input_first = 0
let output_first = 0
let stored_first = 0
let gain = 0
let count = 0

* eight steps, the comparator and the lone latch searched in the same runs
* The last input step is 125 uV, under a tenth of the 2 mV limit on sigma.
repeat 8
  alterparam vin = $&vin_try
  alterparam vlone = $&latch_try
  reset
  tran 50p 12.5n
  meas tran supply find v(vdd) at=1n
  let rail = supply
  let half_supply = supply / 2
  let line = v(inp) - v(vcm)
  let amplified = v(xdut.amp_p) - v(xdut.amp_n)
  let stored = v(xdut.amp_p) - v(xdut.hold_p) - v(xdut.amp_n) + v(xdut.hold_n)
  meas tran latch_edge when v(latch)=$&half_supply rise=1
  meas tran input find line at=$&latch_edge
  meas tran output find amplified at=$&latch_edge
  meas tran held find stored at=8.18n
  meas tran decided find v(decision) at=12.5n
  meas tran latch_decided find v(lone_out) at=12.5n
  if count = 0
    let input_first = input
    let output_first = output
    let stored_first = held
  end
  if count = 1
    let gain = (output - output_first) / (input - input_first)
  end
  if decided > half_supply
    if input < above
      let above = input
    end
    let vin_try = vin_try - vin_step
  else
    if input > below
      let below = input
    end
    let vin_try = vin_try + vin_step
  end
  if latch_decided > half_supply
    if latch_try < latch_above
      let latch_above = latch_try
    end
    let latch_try = latch_try - latch_step
  else
    if latch_try > latch_below
      let latch_below = latch_try
    end
    let latch_try = latch_try + latch_step
  end
  let vin_step = vin_step / 2
  let latch_step = latch_step / 2
  let count = count + 1
  destroy all
end

* A search that never closed from one side leaves its trip point beyond the range, so the last
* input tried on the other side is printed as a bound.
if above < 1 & below > -1
  let offset_az = (above + below) / 2
else
  echo note: the comparator trip point lies beyond the search range, printed at the last input tried
  if above < 1
    let offset_az = above
  else
    let offset_az = below
  end
end
if latch_above < 1 & latch_below > -1
  let latch_offset = (latch_above + latch_below) / 2
else
  echo note: the lone latch trip point lies beyond the search range, printed at the last input tried
  if latch_above < 1
    let latch_offset = latch_above
  else
    let latch_offset = latch_below
  end
end
let offset_raw = (latch_offset - stored_first) / gain
let offset_az_mv = offset_az * 1000
let offset_raw_mv = offset_raw * 1000
let latch_offset_mv = latch_offset * 1000
print offset_az_mv offset_raw_mv latch_offset_mv
let preamp_gain = gain
let column_charge_mv = input_first * 1000
print preamp_gain column_charge_mv

* half an lsb past the trip point, with the line thrown 0.2 V off vcm at the start
let vin_try = offset_az + 2.9m
alterparam vin = $&vin_try
alterparam vkick = -0.2
alterparam vlone = 0
reset
tran 50p 12.5n
let line = v(inp) - v(vcm)
meas tran settle_error find line at=4.1n
meas tran delay trig v(latch) val=$&half_supply rise=1 targ v(decision) val=$&half_supply rise=1
meas tran supply_current avg vsupply#branch from=0 to=12.5n
let column_settle_mv = settle_error * 1000
let decision_delay_ns = delay * 1e9
let power_uw = -supply_current * rail * 1e6
print column_settle_mv decision_delay_ns power_uw
.endc
.end

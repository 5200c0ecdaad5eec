comparator decision delay from the latch clock, half an lsb either way after autozero
.include $ROOT/spice/comparator.spice

.param tcycle=4n tedge=50p trelease={2*tcycle} overdrive=2.9m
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

* column line, 560 fF, moved half an lsb up for the first decision and half an lsb down for the second
vdrive drive_source 0 pwl(0 0 {tstep} 0 {tstep+tedge} {overdrive} {tflip} {overdrive} {tflip+tedge} {-overdrive})
rdrive drive_source drive 100
xcolumn inp drive cap_cmim w=19.3u l=19.3u m=1

xdut inp vcm autozero latch ibias decision vdd 0 comparator
.ic v(decision)=0 v(xdut.decision_n)={vdd}

.control
save v(latch) v(decision) v(inp) v(vcm)
tran 20p 18n
meas tran supply find v(latch) at=11n
let half = supply / 2
meas tran rise_delay trig v(latch) val=$&half rise=1 targ v(decision) val=$&half rise=1
meas tran fall_delay trig v(latch) val=$&half rise=2 targ v(decision) val=$&half fall=1
let decision_delay_ns = max(rise_delay, fall_delay) * 1e9
let line_step = v(inp) - v(vcm)
meas tran line_first find line_step at=10n
meas tran line_second find line_step at=14n
let line_first_mv = line_first * 1000
let line_second_mv = line_second * 1000
print decision_delay_ns line_first_mv line_second_mv
.endc
.end

model_comparator: preamp gain at the latch edge and input capacitance after the auto-zero release

.param edge=50p
.param trelease=4n
.param tstep={trelease+1n}
.param vstep=0

* DC supplies and an operating point, as in the offset testbench, because the preamp's cascode bias
* takes tens of nanoseconds to settle from a supply ramp
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iibias vdda ibias 20u
ribias vdda ibias 1meg
vvcm vcm_source 0 0.6
rvcm vcm_source vcm 100
xdecouplecm vcm 0 cap_cmim w=36u l=36u

* auto-zero from the start to trelease, latch clock held low, both through kit buffers
vautozero autozero_source 0 pwl(0 {vddd} {trelease} {vddd} {trelease+edge} 0)
rautozero autozero_source autozero_pad 50
xautozerobuf autozero autozero_pad vddd 0 sg13g2_buf_2
vlow low_source 0 0
xlatchbuf latch low_source vddd 0 sg13g2_buf_4
xdecisionload decision_load decision vddd 0 sg13g2_buf_1
* the preamplifier clear as the column gives it, from the input step until 0.6 ns before the
* latch edge (1.8 ns after the step), the shortest window that the column leaves
vclear clear_source 0 pwl(0 {vddd} {tstep} {vddd} {tstep+edge} 0 {tstep+1.2n} 0 {tstep+1.2n+edge} {vddd})
rclear clear_source clear_pad 50
xclearbuf clear_n clear_pad vddd 0 sg13g2_buf_1

* The input is driven from VCM's own source through 100 ohm and a current probe, and steps by
* vstep a cycle's half before the latch would fire; the gain is the step run less the flat run.
vinput input_source 0 pwl(0 0.6 {tstep} 0.6 {tstep+edge} {0.6+vstep})
rinput input_source input 100
vprobe input inp 0
* charge meter: the probe's current on 1 pF, so that a volt is a picocoulomb, integrated by the
* simulator itself; a bench instrument outside the circuit
bmeter 0 meter i=i(vprobe)
cmeter meter 0 1p
.ic v(meter)=0

xcomparator inp vcm autozero latch clear_n ibias decision vdda 0 comparator

* the SR latch starts at 0
.ic v(decision)=0 v(xcomparator.decision_n)={vdd}

.tran 20p {tstep+2.5n}

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_comparator_flat.txt v(autozero) v(inp) v(vcm) v(xcomparator.amp_p) v(xcomparator.amp_n) v(meter)
alterparam vstep=4m
reset
run
wrdata model_comparator_step.txt v(autozero) v(inp) v(vcm) v(xcomparator.amp_p) v(xcomparator.amp_n) v(meter)
.endc
.end

model_readout: readout DAC steps into a line held at VCM, one group at a time

.param edge=100p
.param t0=6n
.param step=2n
.param vline=0.6
.param dline=10m

* supplies and references ramp up from zero; references through 100 ohm, decoupled as in the column
vvdda vdda 0 pwl(0 0 0.5n 0 2.5n {vdd})
vvddd vddd 0 pwl(0 0 0.5n 0 2.5n {vddd})
vvrefp vrefp_source 0 pwl(0 0 0.5n 0 2.5n 1.0)
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 pwl(0 0 0.5n 0 2.5n 0.2)
rvrefn vrefn_source vrefn 100
vvcm vcm_source 0 pwl(0 0 0.5n 0 2.5n 0.6)
rvcm vcm_source vcm 100
xdecouplep vrefp 0 cap_cmim w=36u l=36u
xdecouplen vrefn 0 cap_cmim w=36u l=36u
xdecouplecm vcm 0 cap_cmim w=36u l=36u

* from mid code: the half-LSB unit to VREFP, then bits 0 to 4 set and bit 5 cleared, one a step,
* then the line itself stepped by dline for the top plate's capacitance
vdummy dummy_source 0 pwl(0 0 {t0} 0 {t0+edge} {vddd})
vdac0 dac0_source 0 pwl(0 0 {t0+1*step} 0 {t0+1*step+edge} {vddd})
vdac1 dac1_source 0 pwl(0 0 {t0+2*step} 0 {t0+2*step+edge} {vddd})
vdac2 dac2_source 0 pwl(0 0 {t0+3*step} 0 {t0+3*step+edge} {vddd})
vdac3 dac3_source 0 pwl(0 0 {t0+4*step} 0 {t0+4*step+edge} {vddd})
vdac4 dac4_source 0 pwl(0 0 {t0+5*step} 0 {t0+5*step+edge} {vddd})
vdac5 dac5_source 0 pwl(0 0 0.5n 0 2.5n {vddd} {t0+6*step} {vddd} {t0+6*step+edge} 0)
rdummy dummy_source dummy_pad 50
rdac0 dac0_source dac0_pad 50
rdac1 dac1_source dac1_pad 50
rdac2 dac2_source dac2_pad 50
rdac3 dac3_source dac3_pad 50
rdac4 dac4_source dac4_pad 50
rdac5 dac5_source dac5_pad 50

* line buffers as in the column
xdummybuf dummy dummy_pad vddd 0 sg13g2_buf_1
xdacbuf5 dac5 dac5_pad vddd 0 sg13g2_buf_4
xdacbuf4 dac4 dac4_pad vddd 0 sg13g2_buf_2
xdacbuf3 dac3 dac3_pad vddd 0 sg13g2_buf_1
xdacbuf2 dac2 dac2_pad vddd 0 sg13g2_buf_1
xdacbuf1 dac1 dac1_pad vddd 0 sg13g2_buf_1
xdacbuf0 dac0 dac0_pad vddd 0 sg13g2_buf_1

xreadout top dac5 dac4 dac3 dac2 dac1 dac0 dummy vrefp vrefn vcm vdda 0 readout_dac
vprobe top line 0
* charge meter: the probe's current on 1 pF, so that a volt is a picocoulomb, integrated by the
* simulator itself; a bench instrument outside the circuit
bmeter 0 meter i=i(vprobe)
cmeter meter 0 1p
.ic v(meter)=0
vline line 0 pwl(0 0 0.5n 0 2.5n {vline} {t0+7*step} {vline} {t0+7*step+edge} {vline+dline})

.tran 0.1n {t0+8*step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_readout.txt v(dummy) v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(line) v(vrefp) v(vrefn) v(vcm) v(meter)
.endc
.end

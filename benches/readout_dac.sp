readout dac step error over all 64 codes, sampled as the SAR latch would
.param tcode=4n tedge=50p tstart=4n

* supplies and references through their source resistance, decoupled
vsupply vdd 0 {vdd}
vrefp_source refp_source 0 1.0
vrefn_source refn_source 0 0.2
vcm_source cm_source 0 0.6
rrefp refp_source vrefp 100
rrefn refn_source vrefn 100
rcm cm_source vcm 100
xdecouple_p vrefp 0 cap_cmim w=36u l=36u m=1
xdecouple_n vrefn 0 cap_cmim w=36u l=36u m=1
xdecouple_cm vcm 0 cap_cmim w=36u l=36u m=1

* the rest of the column line, about 73 units of accumulation capacitance
xcolumn top 0 cap_cmim w=17u l=17u m=1

* reset of the column line to vcm, released before the first code
vreset reset_source 0 pwl(0 {vdd} {tstart-0.5n} {vdd} {tstart-0.5n+tedge} 0)
rreset reset_source reset 100
xreset top reset vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code k from tstart + k tcode: bit n is a square wave of period 2^(n+1) tcode
vdac0 dac0_source 0 pulse(0 {vdd} {tstart+1*tcode} {tedge} {tedge} {1*tcode-tedge} {2*tcode})
vdac1 dac1_source 0 pulse(0 {vdd} {tstart+2*tcode} {tedge} {tedge} {2*tcode-tedge} {4*tcode})
vdac2 dac2_source 0 pulse(0 {vdd} {tstart+4*tcode} {tedge} {tedge} {4*tcode-tedge} {8*tcode})
vdac3 dac3_source 0 pulse(0 {vdd} {tstart+8*tcode} {tedge} {tedge} {8*tcode-tedge} {16*tcode})
vdac4 dac4_source 0 pulse(0 {vdd} {tstart+16*tcode} {tedge} {tedge} {16*tcode-tedge} {32*tcode})
vdac5 dac5_source 0 pulse(0 {vdd} {tstart+32*tcode} {tedge} {tedge} {32*tcode-tedge} {64*tcode})
rdac0 dac0_source dac0 100
rdac1 dac1_source dac1 100
rdac2 dac2_source dac2 100
rdac3 dac3_source dac3 100
rdac4 dac4_source dac4 100
rdac5 dac5_source dac5 100
* the half-LSB unit at vrefp, as through the search
vdummy dummy 0 {vdd}

xdut top dac5 dac4 dac3 dac2 dac1 dac0 dummy vrefp vrefn vcm vdd 0 readout_dac

.options reltol=1e-5 vntol=1e-8 abstol=1e-15

.control
save v(top)
tran 20p 262n

* line voltage 1.9 ns after each code is applied, where the latch would fire;
* times repeat tstart (4n) and tcode (4n)
let level = vector(64)
let code = 0
repeat 64
  let sample_time = 4n + code * 4n + 1.9n
  meas tran sampled find v(top) at=$&sample_time
  let level[code] = sampled
  let code = code + 1
end

* one code moves the line down by an lsb
let lsb = (level[0] - level[63]) / 63
let lower = level[0,62]
let upper = level[1,63]
let dnl = (lower - upper) / lsb - 1
let ramp = vector(64)
let inl = level[0] - ramp * lsb - level
let dnl_worst_lsb = vecmax(abs(dnl))
let inl_worst_lsb = vecmax(abs(inl)) / lsb
let lsb_mv = lsb * 1000
print dnl_worst_lsb inl_worst_lsb lsb_mv
.endc
.end

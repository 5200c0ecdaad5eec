memory bench: write a pattern and its complement, read both back

vsupply vdd 0 {vdd}
vdigital vddd 0 {vddd}

* stimulus, cycle 0 of the first operation starts at 8 ns
* reset writes the complement at power-up, so the first write flips every cell
vwwl wwl_source 0 pwl(0 {vddd} 2n {vddd} 2.1n 0 6n 0 6.1n {vddd} 8n {vddd} 8.1n 0 66n 0 66.1n {vddd} 68n {vddd} 68.1n 0)
vdata data_source 0 pwl(0 0 4n 0 4.1n {vddd} 64n {vddd} 64.1n 0)
vdata_n data_n_source 0 pwl(0 {vddd} 4n {vddd} 4.1n 0 64n 0 64.1n {vddd})
vprecharge precharge_source 0 pwl(0 0 2n 0 2.1n {vddd} 8n {vddd} 8.1n 0 12n 0 12.1n {vddd} 72n {vddd} 72.1n 0 76n 0 76.1n {vddd})
vrwl rwl_source 0 pwl(0 0 12n 0 12.1n {vddd} 16n {vddd} 16.1n 0 76n 0 76.1n {vddd} 80n {vddd} 80.1n 0)
rwwl wwl_source wwl_in 50
rdata data_source data 50
rdata_n data_n_source data_n 50
rprecharge precharge_source precharge_in 50
rrwl rwl_source rwl_in 50

* word line and precharge drivers
xwwl wwl wwl_in vddd 0 sg13g2_buf_4
xrwl rwl rwl_in vddd 0 sg13g2_buf_4
xprecharge precharge_n precharge_in vddd 0 sg13g2_buf_4

* lines across eight units of about 30 um each
xcwwl wwl 0 cparasitic c=24f
xcrwl rwl 0 cparasitic c=24f
xcprecharge precharge_n 0 cparasitic c=24f

* bitcells, unit n holds bit k at index 3n+k
xcell0 wwl wbl0 wblb0 rwl rbl0 vdd 0 bitcell
xcell1 wwl wbl1 wblb1 rwl rbl1 vdd 0 bitcell
xcell2 wwl wbl2 wblb2 rwl rbl2 vdd 0 bitcell
xcell3 wwl wbl3 wblb3 rwl rbl3 vdd 0 bitcell
xcell4 wwl wbl4 wblb4 rwl rbl4 vdd 0 bitcell
xcell5 wwl wbl5 wblb5 rwl rbl5 vdd 0 bitcell
xcell6 wwl wbl6 wblb6 rwl rbl6 vdd 0 bitcell
xcell7 wwl wbl7 wblb7 rwl rbl7 vdd 0 bitcell
xcell8 wwl wbl8 wblb8 rwl rbl8 vdd 0 bitcell
xcell9 wwl wbl9 wblb9 rwl rbl9 vdd 0 bitcell
xcell10 wwl wbl10 wblb10 rwl rbl10 vdd 0 bitcell
xcell11 wwl wbl11 wblb11 rwl rbl11 vdd 0 bitcell
xcell12 wwl wbl12 wblb12 rwl rbl12 vdd 0 bitcell
xcell13 wwl wbl13 wblb13 rwl rbl13 vdd 0 bitcell
xcell14 wwl wbl14 wblb14 rwl rbl14 vdd 0 bitcell
xcell15 wwl wbl15 wblb15 rwl rbl15 vdd 0 bitcell
xcell16 wwl wbl16 wblb16 rwl rbl16 vdd 0 bitcell
xcell17 wwl wbl17 wblb17 rwl rbl17 vdd 0 bitcell
xcell18 wwl wbl18 wblb18 rwl rbl18 vdd 0 bitcell
xcell19 wwl wbl19 wblb19 rwl rbl19 vdd 0 bitcell
xcell20 wwl wbl20 wblb20 rwl rbl20 vdd 0 bitcell
xcell21 wwl wbl21 wblb21 rwl rbl21 vdd 0 bitcell
xcell22 wwl wbl22 wblb22 rwl rbl22 vdd 0 bitcell
xcell23 wwl wbl23 wblb23 rwl rbl23 vdd 0 bitcell

* read sense
xsense0 precharge_n rbl0 rbl1 rbl2 bit0 bit1 bit2 vdd 0 read_sense
xsense1 precharge_n rbl3 rbl4 rbl5 bit3 bit4 bit5 vdd 0 read_sense
xsense2 precharge_n rbl6 rbl7 rbl8 bit6 bit7 bit8 vdd 0 read_sense
xsense3 precharge_n rbl9 rbl10 rbl11 bit9 bit10 bit11 vdd 0 read_sense
xsense4 precharge_n rbl12 rbl13 rbl14 bit12 bit13 bit14 vdd 0 read_sense
xsense5 precharge_n rbl15 rbl16 rbl17 bit15 bit16 bit17 vdd 0 read_sense
xsense6 precharge_n rbl18 rbl19 rbl20 bit18 bit19 bit20 vdd 0 read_sense
xsense7 precharge_n rbl21 rbl22 rbl23 bit21 bit22 bit23 vdd 0 read_sense

* write drivers
xwbl0 wbl0 data_n vddd 0 sg13g2_buf_4
xwblb0 wblb0 data vddd 0 sg13g2_buf_4
xwbl1 wbl1 data_n vddd 0 sg13g2_buf_4
xwblb1 wblb1 data vddd 0 sg13g2_buf_4
xwbl2 wbl2 data_n vddd 0 sg13g2_buf_4
xwblb2 wblb2 data vddd 0 sg13g2_buf_4
xwbl3 wbl3 data vddd 0 sg13g2_buf_4
xwblb3 wblb3 data_n vddd 0 sg13g2_buf_4
xwbl4 wbl4 data_n vddd 0 sg13g2_buf_4
xwblb4 wblb4 data vddd 0 sg13g2_buf_4
xwbl5 wbl5 data_n vddd 0 sg13g2_buf_4
xwblb5 wblb5 data vddd 0 sg13g2_buf_4
xwbl6 wbl6 data_n vddd 0 sg13g2_buf_4
xwblb6 wblb6 data vddd 0 sg13g2_buf_4
xwbl7 wbl7 data vddd 0 sg13g2_buf_4
xwblb7 wblb7 data_n vddd 0 sg13g2_buf_4
xwbl8 wbl8 data_n vddd 0 sg13g2_buf_4
xwblb8 wblb8 data vddd 0 sg13g2_buf_4
xwbl9 wbl9 data vddd 0 sg13g2_buf_4
xwblb9 wblb9 data_n vddd 0 sg13g2_buf_4
xwbl10 wbl10 data vddd 0 sg13g2_buf_4
xwblb10 wblb10 data_n vddd 0 sg13g2_buf_4
xwbl11 wbl11 data_n vddd 0 sg13g2_buf_4
xwblb11 wblb11 data vddd 0 sg13g2_buf_4
xwbl12 wbl12 data_n vddd 0 sg13g2_buf_4
xwblb12 wblb12 data vddd 0 sg13g2_buf_4
xwbl13 wbl13 data_n vddd 0 sg13g2_buf_4
xwblb13 wblb13 data vddd 0 sg13g2_buf_4
xwbl14 wbl14 data vddd 0 sg13g2_buf_4
xwblb14 wblb14 data_n vddd 0 sg13g2_buf_4
xwbl15 wbl15 data vddd 0 sg13g2_buf_4
xwblb15 wblb15 data_n vddd 0 sg13g2_buf_4
xwbl16 wbl16 data_n vddd 0 sg13g2_buf_4
xwblb16 wblb16 data vddd 0 sg13g2_buf_4
xwbl17 wbl17 data vddd 0 sg13g2_buf_4
xwblb17 wblb17 data_n vddd 0 sg13g2_buf_4
xwbl18 wbl18 data_n vddd 0 sg13g2_buf_4
xwblb18 wblb18 data vddd 0 sg13g2_buf_4
xwbl19 wbl19 data vddd 0 sg13g2_buf_4
xwblb19 wblb19 data_n vddd 0 sg13g2_buf_4
xwbl20 wbl20 data vddd 0 sg13g2_buf_4
xwblb20 wblb20 data_n vddd 0 sg13g2_buf_4
xwbl21 wbl21 data vddd 0 sg13g2_buf_4
xwblb21 wblb21 data_n vddd 0 sg13g2_buf_4
xwbl22 wbl22 data vddd 0 sg13g2_buf_4
xwblb22 wblb22 data_n vddd 0 sg13g2_buf_4
xwbl23 wbl23 data vddd 0 sg13g2_buf_4
xwblb23 wblb23 data_n vddd 0 sg13g2_buf_4

* bitline wires, drivers at the unit 0 end
xcwbl0 wbl0 0 cparasitic c=3f
xcwblb0 wblb0 0 cparasitic c=3f
xcwbl1 wbl1 0 cparasitic c=3f
xcwblb1 wblb1 0 cparasitic c=3f
xcwbl2 wbl2 0 cparasitic c=3f
xcwblb2 wblb2 0 cparasitic c=3f
xcwbl3 wbl3 0 cparasitic c=6f
xcwblb3 wblb3 0 cparasitic c=6f
xcwbl4 wbl4 0 cparasitic c=6f
xcwblb4 wblb4 0 cparasitic c=6f
xcwbl5 wbl5 0 cparasitic c=6f
xcwblb5 wblb5 0 cparasitic c=6f
xcwbl6 wbl6 0 cparasitic c=9f
xcwblb6 wblb6 0 cparasitic c=9f
xcwbl7 wbl7 0 cparasitic c=9f
xcwblb7 wblb7 0 cparasitic c=9f
xcwbl8 wbl8 0 cparasitic c=9f
xcwblb8 wblb8 0 cparasitic c=9f
xcwbl9 wbl9 0 cparasitic c=12f
xcwblb9 wblb9 0 cparasitic c=12f
xcwbl10 wbl10 0 cparasitic c=12f
xcwblb10 wblb10 0 cparasitic c=12f
xcwbl11 wbl11 0 cparasitic c=12f
xcwblb11 wblb11 0 cparasitic c=12f
xcwbl12 wbl12 0 cparasitic c=15f
xcwblb12 wblb12 0 cparasitic c=15f
xcwbl13 wbl13 0 cparasitic c=15f
xcwblb13 wblb13 0 cparasitic c=15f
xcwbl14 wbl14 0 cparasitic c=15f
xcwblb14 wblb14 0 cparasitic c=15f
xcwbl15 wbl15 0 cparasitic c=18f
xcwblb15 wblb15 0 cparasitic c=18f
xcwbl16 wbl16 0 cparasitic c=18f
xcwblb16 wblb16 0 cparasitic c=18f
xcwbl17 wbl17 0 cparasitic c=18f
xcwblb17 wblb17 0 cparasitic c=18f
xcwbl18 wbl18 0 cparasitic c=21f
xcwblb18 wblb18 0 cparasitic c=21f
xcwbl19 wbl19 0 cparasitic c=21f
xcwblb19 wblb19 0 cparasitic c=21f
xcwbl20 wbl20 0 cparasitic c=21f
xcwblb20 wblb20 0 cparasitic c=21f
xcwbl21 wbl21 0 cparasitic c=24f
xcwblb21 wblb21 0 cparasitic c=24f
xcwbl22 wbl22 0 cparasitic c=24f
xcwblb22 wblb22 0 cparasitic c=24f
xcwbl23 wbl23 0 cparasitic c=24f
xcwblb23 wblb23 0 cparasitic c=24f

* local read bitlines
xcrbl0 rbl0 0 cparasitic c=2f
xcrbl1 rbl1 0 cparasitic c=2f
xcrbl2 rbl2 0 cparasitic c=2f
xcrbl3 rbl3 0 cparasitic c=2f
xcrbl4 rbl4 0 cparasitic c=2f
xcrbl5 rbl5 0 cparasitic c=2f
xcrbl6 rbl6 0 cparasitic c=2f
xcrbl7 rbl7 0 cparasitic c=2f
xcrbl8 rbl8 0 cparasitic c=2f
xcrbl9 rbl9 0 cparasitic c=2f
xcrbl10 rbl10 0 cparasitic c=2f
xcrbl11 rbl11 0 cparasitic c=2f
xcrbl12 rbl12 0 cparasitic c=2f
xcrbl13 rbl13 0 cparasitic c=2f
xcrbl14 rbl14 0 cparasitic c=2f
xcrbl15 rbl15 0 cparasitic c=2f
xcrbl16 rbl16 0 cparasitic c=2f
xcrbl17 rbl17 0 cparasitic c=2f
xcrbl18 rbl18 0 cparasitic c=2f
xcrbl19 rbl19 0 cparasitic c=2f
xcrbl20 rbl20 0 cparasitic c=2f
xcrbl21 rbl21 0 cparasitic c=2f
xcrbl22 rbl22 0 cparasitic c=2f
xcrbl23 rbl23 0 cparasitic c=2f

* weight dac inputs
xcbit0 bit0 0 cap_cmim w=1.4u l=1.4u
xcbit1 bit1 0 cap_cmim w=1.4u l=1.4u
xcbit2 bit2 0 cap_cmim w=1.4u l=1.4u
xcbit3 bit3 0 cap_cmim w=1.4u l=1.4u
xcbit4 bit4 0 cap_cmim w=1.4u l=1.4u
xcbit5 bit5 0 cap_cmim w=1.4u l=1.4u
xcbit6 bit6 0 cap_cmim w=1.4u l=1.4u
xcbit7 bit7 0 cap_cmim w=1.4u l=1.4u
xcbit8 bit8 0 cap_cmim w=1.4u l=1.4u
xcbit9 bit9 0 cap_cmim w=1.4u l=1.4u
xcbit10 bit10 0 cap_cmim w=1.4u l=1.4u
xcbit11 bit11 0 cap_cmim w=1.4u l=1.4u
xcbit12 bit12 0 cap_cmim w=1.4u l=1.4u
xcbit13 bit13 0 cap_cmim w=1.4u l=1.4u
xcbit14 bit14 0 cap_cmim w=1.4u l=1.4u
xcbit15 bit15 0 cap_cmim w=1.4u l=1.4u
xcbit16 bit16 0 cap_cmim w=1.4u l=1.4u
xcbit17 bit17 0 cap_cmim w=1.4u l=1.4u
xcbit18 bit18 0 cap_cmim w=1.4u l=1.4u
xcbit19 bit19 0 cap_cmim w=1.4u l=1.4u
xcbit20 bit20 0 cap_cmim w=1.4u l=1.4u
xcbit21 bit21 0 cap_cmim w=1.4u l=1.4u
xcbit22 bit22 0 cap_cmim w=1.4u l=1.4u
xcbit23 bit23 0 cap_cmim w=1.4u l=1.4u

.control
set ones = ( 3 7 9 10 14 15 17 19 20 21 22 23 )
set zeros = ( 0 1 2 4 5 6 8 11 12 13 16 18 )
save v(vdd) v(wwl) v(rwl)
foreach i $ones $zeros
  save v(xcell{$i}.q) v(bit$i)
end
tran 5p 84n 0 50p
linearize

* grid index is time over 5 ps, word lines rise at 6, 12, 66 and 76 ns
let step = 5p
let half = v(vdd)[200]/2
let after_first_write = 2300
let after_second_write = 14300
let before_second_write = 12780
let end_of_run = 16780
let end_of_first_read = 3180
let end_of_second_read = 15980
let end_of_hold = 14380

* crossings, from the count of grid points below half supply in a monotonic window
let wwl_first = 1200 + 381*mean(v(wwl)[1200,1580] lt half)
let wwl_second = 13200 + 381*mean(v(wwl)[13200,13580] lt half)
let rwl_first = 2400 + 501*mean(v(rwl)[2400,2900] lt half)
let rwl_second = 15200 + 501*mean(v(rwl)[15200,15700] lt half)

let read_errors = 0
let hold_errors = 0
let write_time = 0
let read_time = 0
let high_min = half*2
let low_max = 0

foreach i $ones
  let q = v(xcell{$i}.q)
  let bit = v(bit$i)
  let read_errors = read_errors + (q[after_first_write] lt half) + (q[before_second_write] lt half)
  let read_errors = read_errors + (q[after_second_write] gt half) + (q[end_of_run] gt half)
  let read_errors = read_errors + (bit[end_of_first_read] lt half) + (bit[end_of_second_read] gt half)
  let hold_errors = hold_errors + (bit[end_of_hold] lt half)
  let flip = 1200 + 501*mean(q[1200,1700] lt half) - wwl_first
  if flip gt write_time
    let write_time = flip
  end
  let flip = 13200 + 501*mean(q[13200,13700] gt half) - wwl_second
  if flip gt write_time
    let write_time = flip
  end
  let delay = 2400 + 801*mean(bit[2400,3200] lt half) - rwl_first
  if delay gt read_time
    let read_time = delay
  end
  let level = vecmin(bit[3200,end_of_hold])
  if level lt high_min
    let high_min = level
  end
end

foreach i $zeros
  let q = v(xcell{$i}.q)
  let bit = v(bit$i)
  let read_errors = read_errors + (q[after_first_write] gt half) + (q[before_second_write] gt half)
  let read_errors = read_errors + (q[after_second_write] lt half) + (q[end_of_run] lt half)
  let read_errors = read_errors + (bit[end_of_first_read] gt half) + (bit[end_of_second_read] lt half)
  let hold_errors = hold_errors + (bit[end_of_hold] gt half)
  let flip = 1200 + 501*mean(q[1200,1700] gt half) - wwl_first
  if flip gt write_time
    let write_time = flip
  end
  let flip = 13200 + 501*mean(q[13200,13700] lt half) - wwl_second
  if flip gt write_time
    let write_time = flip
  end
  let delay = 15200 + 801*mean(bit[15200,16000] lt half) - rwl_second
  if delay gt read_time
    let read_time = delay
  end
  let level = vecmax(bit[2400,end_of_hold])
  if level gt low_max
    let low_max = level
  end
end

let write_time_ns = write_time*step*1e9
let read_time_ns = read_time*step*1e9
echo "read_errors = $&read_errors"
echo "hold_errors = $&hold_errors"
echo "write_time_ns = $&write_time_ns"
echo "read_time_ns = $&read_time_ns"
echo "hold_high_min_v = $&high_min"
echo "hold_low_max_v = $&low_max"
.endc

.end

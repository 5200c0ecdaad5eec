startup: boosted rail from vbst = vrefp with six line drivers toggling as in an operation

.param period=4n
.param edge=100p
.param tline=17n
.csparam period={period}
.csparam tline={tline}
.csparam vddd={vddd}
.csparam stated=28

* supplies and references ramp up from zero; the precharge holds vbst at vrefp until the pump starts
vvdda vdda 0 pwl(0 0 0.5n 0 2.5n {vdd})
vvddd vddd 0 pwl(0 0 0.5n 0 2.5n {vddd})
vvrefp vrefp_source 0 pwl(0 0 0.5n 0 2.5n 1.0)
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 pwl(0 0 0.5n 0 2.5n 0.2)
rvrefn vrefn_source vrefn 100
vvcm vcm_source 0 pwl(0 0 0.5n 0 2.5n 0.6)
rvcm vcm_source vcm 100

* clock through 50 ohm with 100 ps edges, into a kit buffer as receiver
vclk clk_source 0 pulse(0 {vddd} {3n+period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_source clk 50
xclkbuf clk_in clk vddd 0 sg13g2_buf_1

xrail clk_in vrefp vcm vrefn vbst vdda vddd 0 boost_rail

* one operation of 16 cycles, repeated: reset in cycle 0, hold pulses at cycles 2 4 6 8,
* share in cycles 3 5 7 9, column in cycle 10, and four lines rising at once in cycle 12
vreset reset_source 0 pwl(0 0 {edge} {vddd} {period} {vddd} {period+edge} 0
+ {12*period} 0 {12*period+edge} {vddd} {13*period} {vddd} {13*period+edge} 0 {16*period} 0) td={tline} r=0
vhold hold_source 0 pwl(0 0
+ {2*period} 0 {2*period+edge} {vddd} {2*period+0.5n} {vddd} {2*period+0.5n+edge} 0
+ {4*period} 0 {4*period+edge} {vddd} {4*period+0.5n} {vddd} {4*period+0.5n+edge} 0
+ {6*period} 0 {6*period+edge} {vddd} {6*period+0.5n} {vddd} {6*period+0.5n+edge} 0
+ {8*period} 0 {8*period+edge} {vddd} {8*period+0.5n} {vddd} {8*period+0.5n+edge} 0
+ {12*period} 0 {12*period+edge} {vddd} {13*period} {vddd} {13*period+edge} 0 {16*period} 0) td={tline} r=0
vholdn holdn_source 0 pwl(0 {vddd}
+ {2*period} {vddd} {2*period+edge} 0 {2*period+0.5n} 0 {2*period+0.5n+edge} {vddd}
+ {4*period} {vddd} {4*period+edge} 0 {4*period+0.5n} 0 {4*period+0.5n+edge} {vddd}
+ {6*period} {vddd} {6*period+edge} 0 {6*period+0.5n} 0 {6*period+0.5n+edge} {vddd}
+ {8*period} {vddd} {8*period+edge} 0 {8*period+0.5n} 0 {8*period+0.5n+edge} {vddd} {16*period} {vddd}) td={tline} r=0
vshare share_source 0 pwl(0 0
+ {3*period} 0 {3*period+edge} {vddd} {4*period} {vddd} {4*period+edge} 0
+ {5*period} 0 {5*period+edge} {vddd} {6*period} {vddd} {6*period+edge} 0
+ {7*period} 0 {7*period+edge} {vddd} {8*period} {vddd} {8*period+edge} 0
+ {9*period} 0 {9*period+edge} {vddd} {10*period} {vddd} {10*period+edge} 0
+ {12*period} 0 {12*period+edge} {vddd} {13*period} {vddd} {13*period+edge} 0 {16*period} 0) td={tline} r=0
vcolumn column_source 0 pwl(0 0
+ {10*period} 0 {10*period+edge} {vddd} {11*period} {vddd} {11*period+edge} 0
+ {12*period} 0 {12*period+edge} {vddd} {13*period} {vddd} {13*period+edge} 0 {16*period} 0) td={tline} r=0
vcolumnn columnn_source 0 pwl(0 {vddd}
+ {10*period} {vddd} {10*period+edge} 0 {11*period} 0 {11*period+edge} {vddd} {16*period} {vddd}) td={tline} r=0

* line inputs through 50 ohm with 100 ps edges
rreset reset_source reset_in 50
rhold hold_source hold_in 50
rholdn holdn_source holdn_in 50
rshare share_source share_in 50
rcolumn column_source column_in 50
rcolumnn columnn_source columnn_in 50

* six line drivers, each line eight 2/0.13 um switch gates and 8 fF of wire
* the switches sit at a separate 0.6 V so that their gate charge does not show on vcm
vswitch switch 0 0.6
xdreset reset_in reset_line reset_sense vbst vrefn vdda vddd 0 boost_driver
xdhold hold_in hold_line hold_sense vbst vrefn vdda vddd 0 boost_driver
xdholdn holdn_in holdn_line holdn_sense vbst vrefn vdda vddd 0 boost_driver
xdshare share_in share_line share_sense vbst vrefn vdda vddd 0 boost_driver
xdcolumn column_in column_line column_sense vbst vrefn vdda vddd 0 boost_driver
xdcolumnn columnn_in columnn_line columnn_sense vbst vrefn vdda vddd 0 boost_driver
xsreset switch reset_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshold switch hold_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsholdn switch holdn_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsshare switch share_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscolumn switch column_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xscolumnn switch columnn_line switch 0 sg13_lv_nmos w=2u l=0.13u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
creset reset_line 0 8f
chold hold_line 0 8f
choldn holdn_line 0 8f
cshare share_line 0 8f
ccolumn column_line 0 8f
ccolumnn columnn_line 0 8f

.tran 100p 192n
.save v(vbst) v(vcm) v(xrail.en) v(clk_in) i(vvrefp) i(vvcm) i(vvrefn) i(vvddd) i(vvdda)

.control
run
* start: the pump is enabled with vbst at vrefp
meas tran t_enable when v(xrail.en)=$&vddd/2 rise=1
meas tran vbst_start_v find v(vbst) at=$&t_enable

* distance from the final value: the mean over the stated cycle against the same cycle one operation later
let ops = 16*period
let t_stated = t_enable + stated*period
let t_last = t_stated - period
let t_final = t_last + ops
let t_after = t_stated + ops
meas tran vbst_stated avg v(vbst) from=$&t_last to=$&t_stated
meas tran vbst_later avg v(vbst) from=$&t_final to=$&t_after
meas tran vbst_final_v avg v(vbst) from=$&t_stated to=$&t_after
let vbst_error_mv = 1000*abs(vbst_stated - vbst_later)
echo "vbst_error_mv = $&vbst_error_mv"
echo "stated_cycles = $&stated"

* first cycle from which each cycle's mean stays within 20 mV of the same cycle one operation later
let k = 1
let last = 0
while k <= stated
  let a = t_enable + (k-1)*period
  let a2 = a + period
  let b = a + ops
  let b2 = b + period
  meas tran cycle_mean avg v(vbst) from=$&a to=$&a2
  meas tran later_mean avg v(vbst) from=$&b to=$&b2
  if abs(cycle_mean - later_mean) > 0.02
    let last = k
  end
  let k = k + 1
end
let cycles_to_settle = last + 1
echo "cycles_to_settle = $&cycles_to_settle"

* four lines rising at once in cycle 12 of the last full operation
let op = floor((t_stated - tline - 12*period)/ops) + 1
let t_four = tline + op*ops + 12*period
let t_quiet = t_four - 1n
let t_cycle = t_four + period
let t_next = t_cycle - 0.5n
meas tran vbst_quiet avg v(vbst) from=$&t_quiet to=$&t_four
meas tran vbst_low min v(vbst) from=$&t_four to=$&t_cycle
meas tran vbst_next avg v(vbst) from=$&t_next to=$&t_cycle
let droop_mv = 1000*(vbst_quiet - vbst_low)
let droop_after_cycle_mv = 1000*(vbst_quiet - vbst_next)
echo "droop_mv = $&droop_mv"
echo "droop_after_cycle_mv = $&droop_after_cycle_mv"

* vcm around the clock edges of the last operation, the stacker's own refill only;
* the source's edges are at 3 ns + period/2 + k period/2
let worst = 0
let e = ceil((t_stated - 3n - period/2)/(period/2))
let e_end = e + 32
while e < e_end
  let t_edge0 = 3n + period/2 + e*period/2 - 0.25n
  let t_edge1 = t_edge0 + 0.5n
  meas tran vcm_lo min v(vcm) from=$&t_edge0 to=$&t_edge1
  meas tran vcm_hi max v(vcm) from=$&t_edge0 to=$&t_edge1
  if vcm_hi - vcm_lo > worst
    let worst = vcm_hi - vcm_lo
  end
  let e = e + 1
end
let vcm_edge_mv = 1000*worst
echo "vcm_edge_mv = $&vcm_edge_mv"
meas tran vcm_pp pp v(vcm) from=$&t_stated to=$&t_after
let vcm_ripple_mv = 1000*vcm_pp
echo "vcm_ripple_mv = $&vcm_ripple_mv"

* currents over the last operation
meas tran i_vrefp avg i(vvrefp) from=$&t_stated to=$&t_after
meas tran i_vcm avg i(vvcm) from=$&t_stated to=$&t_after
meas tran i_vrefn avg i(vvrefn) from=$&t_stated to=$&t_after
meas tran i_vddd avg i(vvddd) from=$&t_stated to=$&t_after
let vrefp_ua = -1e6*i_vrefp
let vcm_ua = -1e6*i_vcm
let vrefn_ua = -1e6*i_vrefn
let vddd_ua = -1e6*i_vddd
echo "vrefp_ua = $&vrefp_ua"
echo "vcm_ua = $&vcm_ua"
echo "vrefn_ua = $&vrefn_ua"
echo "vddd_ua = $&vddd_ua"
.endc
.end

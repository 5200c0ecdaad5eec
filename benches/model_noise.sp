model_noise: kT/C of the column line at auto-zero and of an accumulation node at reset, from .noise

* .noise needs a DC operating point, so supplies, references and lines are DC here
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvrefp vrefp_source 0 1.0
rvrefp vrefp_source vrefp 100
vvrefn vrefn_source 0 0.2
rvrefn vrefn_source vrefn 100
vvcm vcm_source 0 0.6 ac 1
rvcm vcm_source vcm 100
xdecouplep vrefp 0 cap_cmim w=36u l=36u
xdecouplen vrefn 0 cap_cmim w=36u l=36u
xdecouplecm vcm 0 cap_cmim w=36u l=36u
iibias vdda ibias 20u
ribias vdda ibias 1meg
vvbst vbst 0 1.4

* readout DAC at mid code, comparator in auto-zero, the line open to nothing else
vhigh high_pad 0 {vddd}
vlow low_pad 0 0
xdacbuf5 dac5 high_pad vddd 0 sg13g2_buf_4
xdacbuf4 dac4 low_pad vddd 0 sg13g2_buf_2
xdacbuf3 dac3 low_pad vddd 0 sg13g2_buf_1
xdacbuf2 dac2 low_pad vddd 0 sg13g2_buf_1
xdacbuf1 dac1 low_pad vddd 0 sg13g2_buf_1
xdacbuf0 dac0 low_pad vddd 0 sg13g2_buf_1
xdummybuf dummy low_pad vddd 0 sg13g2_buf_1
xautozerobuf autozero high_pad vddd 0 sg13g2_buf_2
xlatchbuf latch low_pad vddd 0 sg13g2_buf_4
xreadout cl dac5 dac4 dac3 dac2 dac1 dac0 dummy vrefp vrefn vcm vdda 0 readout_dac
xclearbuf clear_n high_pad vddd 0 sg13g2_buf_1
xcomparator cl vcm autozero latch clear_n ibias decision vdda 0 comparator
xdecisionload decision_load decision vddd 0 sg13g2_buf_1
xwirecl cl 0 cparasitic c=10f

* eight accumulators in reset with their column and share switches open; the DAC nodes sit at
* VCM as the hold switches keep them
vshare_n share_n 0 {vdd}
vzero zero 0 0
vcolumn_n column_n 0 {vdd}
xacc0 share_n zero vbst zero zero column_n zero vbst vcm vcm vcm cl vdda 0 accumulator
xacc1 share_n zero vbst zero zero column_n zero vbst vcm vcm vcm cl vdda 0 accumulator
xacc2 share_n zero vbst zero zero column_n zero vbst vcm vcm vcm cl vdda 0 accumulator
xacc3 share_n zero vbst zero zero column_n zero vbst vcm vcm vcm cl vdda 0 accumulator
xacc4 share_n zero vbst zero zero column_n zero vbst vcm vcm vcm cl vdda 0 accumulator
xacc5 share_n zero vbst zero zero column_n zero vbst vcm vcm vcm cl vdda 0 accumulator
xacc6 share_n zero vbst zero zero column_n zero vbst vcm vcm vcm cl vdda 0 accumulator
xacc7 share_n zero vbst zero zero column_n zero vbst vcm vcm vcm cl vdda 0 accumulator

.control
* KLU gives wrong .noise results in this ngspice, so the sparse solver is taken back for these runs
option sparse
op
noise v(cl, vcm) vvcm dec 10 1k 1t
setplot noise2
echo line_noise_v = $&onoise_total
noise v(xacc0.acc, vcm) vvcm dec 10 1k 1t
setplot noise4
echo unit_noise_v = $&onoise_total
.endc
.end

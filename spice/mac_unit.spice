.subckt mac_unit wwl rwl precharge_n wbl0 wblb0 wbl1 wblb1 wbl2 wblb2 xbit xsign charge hold_b hold_bn
+ share_n share_b reset_b reset_bn column column_n column_b column_bn vrefp vrefn vcm cl vdd vss

* weight bits b0, b1 and sign
xbit0 wwl wbl0 wblb0 rwl rbl0 vdd vss bitcell
xbit1 wwl wbl1 wblb1 rwl rbl1 vdd vss bitcell
xbit2 wwl wbl2 wblb2 rwl rbl2 vdd vss bitcell
xsense precharge_n rbl0 rbl1 rbl2 bit0 bit1 bit2 vdd vss read_sense

* local read bitlines span three cells
xwire0 rbl0 vss cparasitic c=0.5f
xwire1 rbl1 vss cparasitic c=0.5f
xwire2 rbl2 vss cparasitic c=0.5f

xdac bit0 bit1 bit2 xbit xsign charge hold_b hold_bn vrefp vrefn vcm dac1 dac2 vdd vss weight_dac
xacc share_n share_b reset_b reset_bn column column_n column_b column_bn dac1 dac2 vcm cl vdd vss accumulator
.ends

Auto-zero switch charge on the column line
==========================================

Seen in the offset testbench: the first sizing of the switch that holds the
column line at VCM during auto-zero left +13 mV on the 560 fF line at
release, about two LSB.

Cause: the channel charge of the wide transmission gate, which must settle
the line within a cycle at ss_cold.

Fix: half-width dummies on the column-line side, driven in antiphase and
trimmed for under 1 mV at tt, ss_cold and ff_hot, and a release two gate
delays after the hold switches of the offset capacitors, so that the switch
charge is never stored as offset.

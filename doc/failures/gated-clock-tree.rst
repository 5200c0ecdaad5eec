Gated clocks make the column outputs late
=========================================

Seen in the flow's timing report at the slow corner (``make flow-bench``,
``build/flow/report/slow.rpt``) with the first clock-gated controller: six
integrated clock gates (sg13g2_lgcp_1) in the RTL, the flow's own clock tree
synthesis, and ``wblb`` as ``~(wbl & writing)``. Worst setup slack
-0.369 ns; the fast corner met (+0.406 ns).

Every rising-edge output must reach the column within 1.0 ns of the edge
(``flow/controller.sdc``). Before the gating the clock latency was 0.42 to
0.47 ns and the outputs left about 0.1 ns. With the gates, clock tree
synthesis built an H-tree of two buffer levels before each gate and two
after it, and delayed the ungated registers to match the gated ones: 0.56 to
0.71 ns of latency.

============================================ ==========
Output, slow corner                          Slack, ns
============================================ ==========
``wblb`` (``writing``, fanout 24, two        -0.369
buffers and the gate)
``reset`` (ungated, delayed to match)        -0.064
``wbl``                                      -0.051
``read``, ``charge``, ``share``,             -0.03 to
``autozero``                                 -0.04
``xsign``                                    -0.033
``dac[5]``                                   -0.012
============================================ ==========

Cause: the latency that the gate and the tree add comes out of the column's
1.0 ns, which left 0.1 ns before the gating.

Attempts:

1. Clock tree synthesis with ``-no_insertion_delay`` (a trial on the placed
   design, before timing repair): the ungated outputs gained 0.37 ns, the
   gated ones stayed 0.05 to 0.12 ns late, and ``wblb`` 0.61 ns.
2. Clock tree synthesis told to skip the smaller gated nets, so that a gate
   drives its registers itself (same trial): with three registers the gate
   took 0.19 ns and ``wwl`` met with 0.11 ns, but with eleven it took
   0.41 ns with a 0.39 ns slew and ``dac`` missed by 0.21 ns.
3. The clock tree drawn in the RTL: two root buffers, the gates, and leaf
   buffers of at most eight registers, the flow told to keep the buffers and
   to leave the nets alone. The word gate drove four leaves and took 0.32 ns
   with a 0.26 ns slew, its leaves 0.22 ns: worst setup slack -0.232 ns
   (``wblb`` through a copy of ``writing`` in each leaf, -0.19 ns; ``wbl``
   -0.03 ns; ``xsign`` -0.02 ns).
4. As 3, with four word gates of one leaf each, six bits and a copy of
   ``writing`` in each leaf and the sign registers on their own leaf:
   -0.0036 ns, on the copy of ``writing``, which drives six gates (0.40 ns
   from its clock) before the gate that makes ``wblb`` (0.18 ns).

Resolution: as 4, with ``wblb`` a register again, clocked with ``wbl`` at the
edge that takes a request and the one that ends the write, by three word
gates of two leaves each: worst setup slack +0.068 ns at the slow corner
(``wbl``), hold +0.109 ns at the fast corner (doc/controller.rst, "Clock
gating" and "Flow").

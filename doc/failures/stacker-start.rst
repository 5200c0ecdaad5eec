Stacker start-up from VBST = VREFP
==================================

Seen in scratch transient runs of a first stacker at ss_cold (power-up ramp of
2 ns, clock at 250 MHz, four boosted drivers with line loads on VBST):

- With the non-overlap feedback taken from the switch drivers' sense outputs
  and no precharge, VBST stopped at 0.58 V. The senses cannot reach a logic
  high while VBST is below about VREFP, so both phases waited on each other.
- With a precharge PMOS from the filtered VREFP (VBST reached 0.999 V), the
  pump ran but VBST fell. Phase 1 lasted about 1.3 ns, the NMOS switch to VCM
  had 0.4 V of gate drive, and the flying capacitor took only 0.08 to 0.13 V
  a cycle, less than the stacker's own switch drivers took from VBST.
- With a PMOS in parallel with the VCM switch, fingered switches and a 2 pF
  flying capacitor, VBST rose from 1.0 V to 1.22 V in 90 ns and was still
  rising by about 2 mV a cycle. Four lines toggling at once then pulled it down
  by 72 mV against the 50 mV budget.

Cause: the regenerative VCM switch and the self-consumption of the VBST-level
gate drivers (about 15 to 20 uA at 250 MHz) leave the pump little margin at
VBST = VREFP.

Fix: the stacker was redrawn (``xschem/boost_rail.sch``). Two flying
capacitors work in antiphase. The gates of the switch to VCM and of the output
switch are kicked from VDDD logic through their own small capacitors and
restored to VBST by a 0.5 um PMOS gated from the other capacitor's output
switch gate, so VBST supplies only their leakage. The switches to VREFP and
the start PMOS to VCM are on plain VDDD logic. Phases are about 1.5 ns long
with 0.2 ns gaps and begin about 0.5 ns after each clock edge. A 40 um PMOS
brings VBST to VREFP before the enable (it reached only 0.82 V in 15 ns at
10 um). With the widths of the note on the stacker's output level, each cycle
stays within 20 mV of the same cycle one operation later from cycle 25 at
ss_cold under six toggling drivers.

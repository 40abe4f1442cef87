Design notes
============

Each entry gives a failure met during design, its cause and the fix. Figures are from the schematic
with estimated wire and bottom-plate loads, and name the bench that showed them.

Precharge switch
----------------

Reverse leakage after release
  With the n-well and the gate's off-level taken from a cross-coupled well selector between VBAT and
  VO, the precharge bench drew 1.9 to 2.4 mA back from VO into VBAT at the ss and tt corners once VO had
  been lifted to 1.2 V. The selector's device had only VO - VBAT (about 0.45 V) of gate drive, stayed
  below threshold and left the well, and the gate buffer supplied from it, near 0.43 V. The well and the
  pull-up side of the gate buffer now sit on VO, which is the higher rail whenever the pump runs. The
  leakage is below 1 nA at ss and tt and 0.2 uA at ff (precharge bench).

Gate left floating before VO rises
  With the whole gate buffer on VO, the buffer had no supply at the start of the VBAT step, the gate
  floated, and at ss VO reached only 0.21 V by 1.1 us. The pull-down side is now driven by an inverter
  supplied from VBAT, so the gate is held at 0 V from the moment VBAT rises. At ss, 0 C, VO is within
  10 mV of VBAT 475 ns after the step starts, and 3.7 mV below VBAT at 1.1 us (precharge bench, 6 kohm).

Pump mirror lines slew from the rails after enable
==================================================

With bias_en low, the pump's PMOS mirror lines float up to vdd and its NMOS lines sit at 0 V.
After enable each line has to be charged to its operating point by its own feed current, and
the lines follow one another (pref, nin, then pin, vbpc and the trim line). The up current
settled 118 ns after bias_en at typical even with the faster bias cell, and a trim on a PMOS
line took 175 to 207 ns at codes 0, 16 and 31.

The references now settle in parallel:

* pref's devices are 0.5 x 1 um units instead of 1 x 2 um, a quarter of the area.
* pin's diode takes Icp/2 instead of Icp/4, and the vbnc and vbpc diodes take twice their
  former feed.
* A start-up kick (pump_kick) detects ibias and, for about 25 ns, adds a current to the pin,
  vbpc and offset-pair lines and the trim line. Each kick flows through the line's own diode,
  so the line lands near its operating point and the diode finishes the approach.

The up and down currents now settle to 1 % within 56, 57 and 49 ns of bias_en at typical,
slow and fast.

The figures are from the pump start-up deck (pump_start.sp, band 0) on the schematic netlists
with estimated wire loads, run at each corner outside CI.

Window that opened after fb at the slow corner
==============================================

The first repaired ring took its window from n2 through an isolation inverter, two nand gates
and the window driver. At slow, band 7 and 1.0 V, each of those gates takes about half a stage
delay and the isolation inverter on the slow n2 ramp more than a whole one, so the window
opened 10 to 50 ps before fb rose instead of well before it. The fb branch was still enabled
while fb crossed its threshold, and n1 started to fall through it before the window took over.

The window is now count8 while n2 is low and n1 or the replica is high. count8 settles a clock
to output after the fb fall that precedes the window cycle, and the n1 and n2 terms only keep
the window shut until n1 has finished rising, so the window opens about 1.5 stage delays
before fb at every corner and closes on the later of the injected and the own fall.

The figures are from ring edge runs at slow, band 7 and 1.0 V, on a SPICE netlist of the repaired
ring written before its sheets were drawn, outside CI.

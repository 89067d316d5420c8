Window that opened after fb at the slow corner
==============================================

The first repaired ring took its window from n2 through an isolation inverter, two nand gates
and the window driver. At slow, band 7 and 1.0 V, each of those gates takes about half a stage
delay and the isolation inverter on the slow n2 ramp more than a whole one, so the window
opened 10 to 50 ps before fb rose instead of well before it. The fb branch was still enabled
while fb crossed its threshold, and n1 started to fall through it before the window took over.

The window is now count8 while n2 is low and n1 or the replica is high. count8 settles a clock
to output after the fb fall that precedes the window cycle, and the n1 and n2 terms only keep
the window shut until n1 has finished rising. That alone still left the window late at slow,
band 7: it opened 98 ps before fb, samp rose after fb, and the first placed reference gave
late_first. Two changes fixed it. n2 is sensed by a high-threshold inverter (a 2 um p device
over a 0.42 um n device), which switches early on the falling n2, and n2's term sits on the
nand3 input next to the output. samp is buffered from the window gate itself, one gate ahead
of the window driver.

The window now opens before fb by 184 to 210 ps at typical, 80 to 227 ps at slow and 193 to
321 ps at fast, and samp rises before fb in every window of the edge runs.

The figures are from ring edge runs of the blocks bench at bands 0 and 7, on the schematic
netlists, outside CI.

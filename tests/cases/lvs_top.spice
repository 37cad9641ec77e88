* a drawn cell with two instances of amp, one whose subcircuit name is on a continuation line
.include lvs_amp.spice
.subckt lvs_top in mid out
+ vdd vss
xa in mid vdd vss amp
xb mid out vdd vss
+amp
.ends

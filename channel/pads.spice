* Pad and ESD capacitance
.subckt pads inp inn gnd
* 180 fF per line, pad plus ESD
Cpadp inp gnd 180f
Cpadn inn gnd 180f
.ends pads

* Package and board supply
.subckt package board die gnd
* bond wire and lead inductance
Lsupply board middle 0.5n
* lead and plane resistance
Rsupply middle die 0.2
.ends package

* Rail decoupling
* 200 pF of cap_cmim on vcc. The package's 0.5 nH against 200 pF rings at 503 MHz with a Q
* near 8, so six of the 25 cells (48 pF) sit behind 1.6 ohm in all. At tt this takes the
* rail's impedance peak from 12.4 to 8.7 ohm and raises the neighbour's steady ripple from
* 17.9 to 20.4 mV (benches/rail.py). A larger damped share lowers the peak further and
* raises the ripple more, since only the direct cells hold the rail at 2 GHz and above.

* Damped decap cell: one cap_cmim behind its own rppd, so each damping path stays short.
.subckt decap_damped vcc gnd
Xresistor vcc damped gnd rppd w=34u l=1u    $ 9.7 ohm, six in parallel give 1.6 ohm; AC only, 0.8 mA peak from the neighbour
Xcell damped gnd cap_cmim w=73u l=73u       $ 8 pF
.ends decap_damped

.subckt decap vcc gnd
* The kit's cmim cell is valid up to 8 pF, so 200 pF is 25 cells of 73 x 73 um, spread
* along the slice to keep each ESR path short.
* direct cells, 152 pF
Xcell01 vcc gnd cap_cmim w=73u l=73u                                $ 8 pF each
Xcell02 vcc gnd cap_cmim w=73u l=73u
Xcell03 vcc gnd cap_cmim w=73u l=73u
Xcell04 vcc gnd cap_cmim w=73u l=73u
Xcell05 vcc gnd cap_cmim w=73u l=73u
Xcell06 vcc gnd cap_cmim w=73u l=73u
Xcell07 vcc gnd cap_cmim w=73u l=73u
Xcell08 vcc gnd cap_cmim w=73u l=73u
Xcell09 vcc gnd cap_cmim w=73u l=73u
Xcell10 vcc gnd cap_cmim w=73u l=73u
Xcell11 vcc gnd cap_cmim w=73u l=73u
Xcell12 vcc gnd cap_cmim w=73u l=73u
Xcell13 vcc gnd cap_cmim w=73u l=73u
Xcell14 vcc gnd cap_cmim w=73u l=73u
Xcell15 vcc gnd cap_cmim w=73u l=73u
Xcell16 vcc gnd cap_cmim w=73u l=73u
Xcell17 vcc gnd cap_cmim w=73u l=73u
Xcell18 vcc gnd cap_cmim w=73u l=73u
Xcell19 vcc gnd cap_cmim w=73u l=73u
* damped cells, 48 pF through 1.6 ohm
Xdamped1 vcc gnd decap_damped
Xdamped2 vcc gnd decap_damped
Xdamped3 vcc gnd decap_damped
Xdamped4 vcc gnd decap_damped
Xdamped5 vcc gnd decap_damped
Xdamped6 vcc gnd decap_damped
.ends decap

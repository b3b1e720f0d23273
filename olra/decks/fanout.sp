* OLRA fan-out deck template: <<title>>
* Filled by olra/timing/fanout.py with one netlist of the fan-out bench: inv_1 stages driving
* real pins with no wire. One transient carries both input edges.
.param vdd=<<vdd>> ramp=<<ramp>> td=<<td>> win=<<win>>
.param per={2*(ramp+win)+td+1e-9}
.lib "<<models>>" <<section>>
<<includes>>
.temp <<temp>>
Vdd vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 PULSE(0 {vdd} {td} {ramp} {ramp} {win} {per})
<<cells>>
.control
<<control>>
quit
.endc
.end

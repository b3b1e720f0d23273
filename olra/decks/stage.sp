* OLRA stage deck template: <<title>>
* Filled by olra/wires/check.py. One input ramp drives several copies of the stage side by side:
* driver cell, wire network, receiver inv_1, load inv_1. Copy ref carries the 100-segment wire,
* the others one reduced model each. The wire values are parameters, set for each point with
* alterparam. One transient carries both edges.
.param vdd=<<vdd>> ramp=1e-11 td=<<td>> win=1e-9
.param per={2*(ramp+win)+td+1e-9}
<<wire_params>>
.lib "<<models>>" <<section>>
<<includes>>
.temp <<temp>>
Vdd vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 PULSE(0 {vdd} {td} {ramp} {ramp} {win} {per})
<<stages>>
.control
<<control>>
quit
.endc
.end

* OLRA path deck template: <<title>>
* Filled by olra/timing/path.py. The buffered met2 path of architecture section 4.8: one input ramp
* drives the driver; four wires, each the route's extraction as 100 equal segments, join it, the
* three repeaters and the receiver. One transient carries both edges.
.param vdd=<<vdd>> ramp=<<ramp>> td=<<td>> win=<<win>>
.param per={2*(ramp+win)+td+1e-9}
.param rseg=<<rseg>> cseg=<<cseg>>
.lib "<<models>>" <<section>>
<<includes>>
.temp <<temp>>
Vdd vpwr 0 {vdd}
Vgnd vgnd 0 0
Vin in 0 PULSE(0 {vdd} {td} {ramp} {ramp} {win} {per})
<<cells>>
<<wires>>
.control
<<control>>
quit
.endc
.end

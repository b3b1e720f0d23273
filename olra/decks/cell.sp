* OLRA cell deck template: <<title>>
* Filled by olra/core/spice.py. One session loads the models once; its control block sets each point
* with alterparam and reset, then runs a transient (arcs) or an operating point (leakage).
* Each input pin P has a PULSE source from {P_0} to {P_1}: the related pin of an arc runs 0 -> vdd
* -> 0, so one transient carries both edges; a side input or a leakage state has P_0 = P_1.
* ramp is the 0 -> 100 % input ramp: table slew x slew_derate / (slew_upper - slew_lower).
.param vdd=<<vdd>> ramp=1e-11 cload=1e-15 td=<<td>> win=1e-9
.param per={2*(ramp+win)+td+1e-9}
<<pin_params>>
.lib "<<models>>" <<section>>
.include "<<netlist>>"
.temp <<temp>>
Vdd vpwr 0 {vdd}
Vgnd vgnd 0 0
<<input_sources>>
Xdut <<ports>> <<subckt>>
* the load hangs on a 0 V source, so that its charge is measured on the same time points as VPWR's
Vload <<out_node>> load 0
Cload load 0 {cload}
.control
<<control>>
quit
.endc
.end

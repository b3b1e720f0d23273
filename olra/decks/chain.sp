* OLRA chain deck template: <<title>>
* Filled by olra/chain/deck.py; run in ngspice's pipe mode, one session a (cell, corner, variant).
* One chain a side state of an input pin: a straight ramp into cell 1, then cells 2 (the middle
* cell) and 3, each loaded by the next, and cell 4 loading cell 3. The side inputs are tied to
* the rails of the side state. Between the middle cell's output and cell 3's input lie a 0 V
* source, which measures the charge that the middle cell drives, and a wire of 100 equal pi
* sections whose segment R and C are parameters: 1 mOhm and 0 F a segment when there is no wire,
* the layer's fitted r and c over the length when there is. A chain whose amp_<tag> is 0 stays
* still. The middle cell's input hangs on cell 1's output through rl_<tag> and on a second
* source, a straight ramp from rv1_<tag> to rv2_<tag> and back in rtr_<tag> and rtf_<tag>,
* through rr_<tag>: 1 mOhm and 1 GOhm for the chain, swapped for the ramp point (t_ramp).
.param vdd=<<vdd>> ramp=1e-11 td=<<td>> win=1e-9
.param per={2*(ramp+win)+td+1e-9}
<<chain_params>>
.lib "<<models>>" <<section>>
.include "<<netlist>>"
.temp <<temp>>
Vdd vpwr 0 {vdd}
Vgnd vgnd 0 0
<<chains>>
.end

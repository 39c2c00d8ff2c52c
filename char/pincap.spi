* Input capacitance of @cell@ pin @in@, corner @corner@: charge drawn from the input source
* over a slow full-swing ramp (output unloaded), C = Q / VPWR.
.lib @lib@ @corner_model@
.include @netlist@
.temp @temp@
VPWR VPWR 0 @vdd@
VGND VGND 0 0
VIN @in@ 0 PWL(0 0 1n 0 3n @vdd@ 6n @vdd@ 8n 0)
@static_inputs@
XDUT @ports@ @cell@
.options @options@
.control
set noaskquit
tran 5p 10n
meas tran q_rise integ i(VIN) from=0.9n to=5n
meas tran q_fall integ i(VIN) from=5n to=10n
.endc
.end

* Leakage of @cell@ per input state, corner @corner@: VPWR * supply current at DC.
.lib @lib@ @corner_model@
.include @netlist@
.temp @temp@
VPWR VPWR 0 @vdd@
VGND VGND 0 0
@inputs_dc@
XDUT @ports@ @cell@
.options @options@
.control
set noaskquit
@states@
.endc
.end

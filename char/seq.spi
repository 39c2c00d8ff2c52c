* Sequential bench: @cell@, @what@, corner @corner@.
* Inputs are PWL sources whose edge times are parameters (@params@), so one process runs
* every point of a table row by alterparam; each point writes its own raw file and
* seq_edge.meas is applied afterwards (a constraint search is seq_search.spi, one process).
* The edge under test ramps over 'slew/0.6' (slew is 20-80 %), the constrained input over
* 'dslew/0.6', every other edge over 0.1 ns.
@models@
.include @netlist@
.temp @temp@
.param slew=0.1n dslew=0.1n load=10f off=0 w=1n
@sources@
VPWR VPWR 0 @vdd@
VGND VGND 0 0
CL @out@ 0 'load'
XDUT @ports@ @cell@
.options @options@
.control
set noaskquit
set num_threads=1
@points@
.endc
.end

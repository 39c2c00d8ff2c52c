* Input capacitance of @cell@, corner @corner@, in one process: the only copies of the static
* benches that need a transient (the leakage copies are static.spi's).
*  - XC_<pin>: the charge drawn from VC_<pin> over a slow full-swing ramp (output unloaded, the
*    other inputs at their sensitising levels), C = Q / VPWR.
@models@
.include @netlist@
.temp @temp@
VPWR VPWR 0 @vdd@
VGND VGND 0 0
@instances@
.options @options@
.control
set noaskquit
set num_threads=1
tran @tstep@n 10n
@cap_meas@
.endc
.end

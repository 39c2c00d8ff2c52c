* Input capacitance and leakage of @cell@, corner @corner@, in one process (models load once).
* One copy of the cell per measurement, each between its own sources:
*  - XC_<pin>: input capacitance, the charge drawn from VC_<pin> over a slow full-swing ramp
*    (output unloaded, the other inputs at their sensitising levels), C = Q / VPWR;
*  - XL_<k>: leakage in input state k, VPWR times the current of its own supply VPWR_L<k>.
*    Combinational cells: at the DC operating point. Sequential cells: their inputs first
*    write the state (a transient), then hold it; the current is averaged at the end of a
*    long hold (a bare operating point leaves a closed latch at its metastable midpoint).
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
@leak_control@
.endc
.end

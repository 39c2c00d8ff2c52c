* Input capacitance and leakage of @cell@, corner @corner@: this deck the leakage (static_cap.spi
* the input capacitance), in one process, with only the copies an analysis needs.
*  - XL_<k>: leakage in input state k, VPWR times the current of its own supply VPWR_L<k>.
*    Combinational cells: at the DC operating point, no transient. Sequential cells: their
*    inputs first write the state (a transient), then hold it; the current is averaged at the
*    end of a long hold (a bare operating point leaves a closed latch at its metastable midpoint).
*  - XD (ties): the output carrying a DC load at the operating point.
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
@leak_control@
.endc
.end

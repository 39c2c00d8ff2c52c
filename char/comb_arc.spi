* Combinational arc bench: @cell@, input @in@ -> output @out@, corner @corner@.
* One process simulates every (input transition x load) point; each point writes its own
* raw file, and comb_arc.meas is applied to the kept raw files afterwards.
* Input edges: rise at @t_rise@, fall at @t_fall@; full-swing ramp = slew / 0.6 (slew is 20-80 %).
@models@
.include @netlist@
.temp @temp@
.param slew=0.1n load=10f
.param tramp='slew/0.6'
VPWR VPWR 0 @vdd@
VGND VGND 0 0
VIN @in@ 0 PWL(0 @v_in0@ @t_rise@ @v_in0@ '@t_rise@+tramp' @v_in1@ @t_fall@ @v_in1@ '@t_fall@+tramp' @v_in0@)
@static_inputs@
CL @out@ 0 'load'
XDUT @ports@ @cell@
.options @options@
.control
set noaskquit
set num_threads=1
@points@
.endc
.end

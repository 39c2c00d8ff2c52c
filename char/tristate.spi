* Tri-state bench: @cell@, enable @en@ -> @out@, corner @corner@, the data input held so that the
* enabled output drives @level@. A pull resistor to the opposite rail sets the output while it
* floats: the enable edge at @t_on@ makes the cell drive it (three_state_enable), the disable
* edge at @t_off@ lets the pull move it (three_state_disable). One process per enable-transition
* row; each point writes its own raw file, tristate.meas is applied afterwards.
@models@
.include @netlist@
.temp @temp@
.param slew=0.1n load=10f
.param tramp='slew/0.6'
VPWR VPWR 0 @vdd@
VGND VGND 0 0
VEN @en@ 0 PWL(0 @v_off@ @t_on@ @v_off@ '@t_on@+tramp' @v_on@ @t_off@ @v_on@ '@t_off@+tramp' @v_off@)
@static_inputs@
RPULL @out@ zpull @rpull@
VPULL zpull 0 @v_pull@
CL @out@ 0 'load'
XDUT @ports@ @cell@
.options @options@
.control
set noaskquit
set num_threads=1
@points@
.endc
.end

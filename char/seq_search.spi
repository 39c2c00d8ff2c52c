* Sequential bench: @cell@, @what@, corner @corner@.
* One constraint (or pulse-width) search in one process: a run at the safe end of the range
* (@param@ = @hi@ ns), then @rounds@ bisection rounds on @param@, each an alterparam, reset and
* transient (the search state in ns, as sequential.search_result replays it). The measures of
* seq_check.meas are taken on the in-memory vectors and judged by sequential._passes written as
* control-language comparisons (sequential.pass_expr). Every run prints
* "ROUND r point_ns ok q_end q_max q_min d_q" (r = -1: the safe end); the search prints
* "RESULT lo_ns hi_ns ref" at the end, or stops after the safe end when that fails.
* Traps kept out: a meas that fails leaves the vector as it was, so each one is first set to
* the value _passes assumes for a missing measure; a transient makes its own plot current, so
* the search state (s_*) lives in the const plot, each run's plot (always tran1) is destroyed
* after its verdict.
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
@alter@
let s_lo = @lo@
let s_hi = @hi@
let s_mid = s_hi
let s_ref = 1
let s_r = -1
while s_r lt @rounds@
  let s_point = s_mid * 1e-9
  alterparam @param@=$&s_point
  reset
  tran @tstep@n @tstop@n 0 @tmax@n
  let q_end = @v_half@
  let q_max = @vdd@
  let q_min = 0
  let d_q = @no_dq@
@meas@
  if s_r lt 0
    let s_ref = d_q
  end
  let s_ok = @verdict@
  echo ROUND $&s_r $&s_mid $&s_ok $&q_end $&q_max $&q_min $&d_q
  setplot const
  if s_r lt 0
    let s_ref = tran1.d_q
    if tran1.s_ok eq 0
      let s_r = @rounds@
    end
  else
    if tran1.s_ok eq 0
      let s_lo = s_mid
    else
      let s_hi = s_mid
    end
  end
  destroy all
  let s_r = s_r + 1
  let s_mid = (s_lo + s_hi) / 2
end
if s_r eq @rounds@
  echo RESULT $&s_lo $&s_hi $&s_ref
end
.endc
.end

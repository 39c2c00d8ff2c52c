# Hold repair with the library's delay cell (POST_CTS_TCL). drvhv_dlygate4 is dont_use in its
# Liberty, which keeps it out of OpenROAD's buffer list: repair_timing -hold would buffer with
# drvhv_buf_* (the platform sets HOLD_SLACK_MARGIN below any slack, so ORFS's own repairs leave
# hold alone). Here each pass puts one delay cell in front of every hold endpoint (an instance
# pin) whose worst hold slack over the flow's corners is under HOLD_REPAIR_MARGIN; a delay cell
# that leaves its endpoint's setup slack under 0 is taken out again. The delay cell stays
# dont_use for synthesis and every other repair.
proc drvhv_repair_hold { cell margin passes } {
  set n 0
  set blocked {}
  for { set pass 1 } { $pass <= $passes } { incr pass } {
    set ends {}
    foreach path [find_timing_paths -path_delay min -group_path_count 100000 -endpoint_path_count 1 \
                    -slack_max $margin] {
      set pin [get_property $path endpoint]
      set name [get_full_name $pin]
      if { [get_property $pin is_port] || [lsearch -exact $blocked $name] >= 0 } {
        continue
      }
      lappend ends $pin
    }
    if { [llength $ends] == 0 } {
      break
    }
    set added {}
    foreach pin $ends {
      set buf [insert_buffer -buffer_cell $cell -load_pins $pin -buffer_name hold_dly_$n]
      lappend added [list $pin $buf]
      incr n
    }
    estimate_parasitics -placement
    set undo {}
    foreach pair $added {
      lassign $pair pin buf
      if { [get_property $pin slack_max] < 0 } {
        lappend undo $buf
        lappend blocked [get_full_name $pin]
      }
    }
    if { [llength $undo] > 0 } {
      remove_buffers $undo
      estimate_parasitics -placement
    }
    puts "hold repair pass $pass: [expr { [llength $added] - [llength $undo] }] $cell inserted"
  }
  set left [llength [find_timing_paths -path_delay min -group_path_count 100000 -endpoint_path_count 1 \
                       -slack_max 0]]
  puts "hold repair: [llength [get_cells -hierarchical hold_dly_*]] $cell in the block, $left hold endpoints under 0 ns"
}

set_propagated_clock [all_clocks]
estimate_parasitics -placement
drvhv_repair_hold $::env(HOLD_REPAIR_CELL) $::env(HOLD_REPAIR_MARGIN) 10
detailed_placement
check_placement -verbose

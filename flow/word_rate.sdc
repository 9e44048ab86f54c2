# Word-rate registers, timed over two clk cycles
#
# Each group below loads only in one of the two clk cycles of a word: the loop filter and
# the offset calibration at the end of the high half's cycle (vote_strobe, and half_valid
# with half_high), and the pattern checker at the end of the cycle after it (word_strobe).
# A path from one register of a group to another therefore has two clk periods, and its
# hold check stays at the launch edge. Registers that load in every cycle (the walkers,
# the backlog, the half counts, the ones of the trim search, the pending pulses) are left
# out, so every path into a group from outside it keeps its single-cycle check.

# Each entry is one register, or a list of the names synthesis may give it (a register
# that drives an output can take the port's name). A pattern finds a register by its own
# name or by the net its output drives, because synthesis keeps the net's name but may give
# the cell a generated one (an integral bit whose enable was folded into its D input came out
# as _16900_). An entry that matches nothing stops the flow, so a renamed register can't drop
# out of its group unseen.
#
# The SDC is also read from inside a procedure after clock tree synthesis, so nothing here
# leans on a global variable.
proc piro_word_registers {pattern registers} {
  set found [get_cells -quiet $pattern]
  foreach net [get_nets -quiet $pattern] {
    foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
      set cell [get_cells -of_objects $pin]
      if {[dict exists $registers [get_full_name $cell]]} {
        lappend found $cell
      }
    }
  }
  return $found
}

proc piro_word_group {entries} {
  set registers {}
  foreach cell [all_registers -cells] {
    dict set registers [get_full_name $cell] 1
  }
  set cells {}
  foreach entry $entries {
    set found {}
    foreach pattern $entry {
      set found [concat $found [piro_word_registers $pattern $registers]]
    }
    if {[llength $found] == 0} {
      error "word_rate.sdc: no register matches $entry"
    }
    set cells [concat $cells $found]
  }
  return [lsort -unique $cells]
}

set word_high [piro_word_group {
  loop_filter.kp_steps* {loop_filter.integral* integral*} loop_filter.active* loop_filter.held*
  loop_filter.probe_word* {loop_filter.phase* loop_filter.edge_target*} loop_filter.fraction*
  loop_filter.drift*
  loop_filter.centre* loop_filter.probing* loop_filter.vote_seen* loop_filter.vote_counted*
  loop_filter.window_count* loop_filter.balance* loop_filter.voted* loop_filter.lock*
  phase_detector.word_early* phase_detector.word_late*
  calibration.word_low_* calibration.word_high_* calibration.phase* calibration.bit_index*
  calibration.words* calibration.score*
  calibration.gain_word* calibration.tracking* calibration.busy* calibration.done*
  calibration.saturated* {calibration.stored* calibration.level*}
}]

set word_low [piro_word_group {
  pattern_checker.generator* pattern_checker.history* pattern_checker.mismatch*
  pattern_checker.long_pattern*
  pattern_checker.count_valid* pattern_checker.synced* pattern_checker.clean_words*
  pattern_checker.bad_words* pattern_checker.errors* pattern_checker.bits*
}]

foreach group [list $word_high $word_low] {
  set_multicycle_path 2 -setup -from $group -to $group
  set_multicycle_path 1 -hold -from $group -to $group
}

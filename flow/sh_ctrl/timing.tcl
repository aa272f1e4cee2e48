# one liberty view per session, as sign-off times the block
read_db $env(TIMING_ODB)
read_liberty $env(TIMING_LIBERTY)
read_sdc $env(TIMING_SDC)
set_propagated_clock [all_clocks]

# the spef is read after the sdc, because a load set later is timed wrongly until it is read again
read_spef $env(TIMING_SPEF)
set sta_recovery_removal_checks_enabled 1

set report $env(TIMING_REPORT)
set stream [open $report w]
puts $stream "### liberty $env(TIMING_LIBERTY)"
close $stream

proc section {name body} {
  set stream [open $::report a]
  puts $stream "### $name"
  close $stream
  sta::redirect_file_append_begin $::report
  uplevel 1 $body
  sta::redirect_file_end
}

# setup and recovery, then hold and removal
section setup {
  report_checks -path_delay max -group_path_count 5 -format end -digits 3
}
section hold {
  report_checks -path_delay min -group_path_count 5 -format end -digits 3
}

# derates as the timer holds them
set written [file rootname $report].sdc
write_sdc -no_timestamp $written
set stream [open $written r]
set derates [lsearch -all -inline -regexp [split [read $stream] "\n"] {^set_timing_derate }]
close $stream
section derate {
  foreach line $derates { puts $line }
}

section check_setup {
  check_setup -verbose
}

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
section unrouted {
  puts $unrouted
}

set stream [open $report a]
puts $stream "### end"
close $stream

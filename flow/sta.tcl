#-------------------------------------------------------------------------------
# sta.tcl   routed etal_ctrl at one Liberty corner, derated
#-------------------------------------------------------------------------------
# Reads ETAL_STA_LIB, _NETLIST, _SPEF, _SDC; prints "etal_sta KEY VALUE" lines, times in ns.

if {![info exists ::env(ETAL_STA_CORNER)]} {
  puts stderr "sta.tcl: ETAL_STA_CORNER is not set"
  exit 1
}
foreach key {LIB NETLIST SPEF SDC} {
  if {![info exists ::env(ETAL_STA_$key)] || ![file exists $::env(ETAL_STA_$key)]} {
    puts stderr "sta.tcl: ETAL_STA_$key names no file"
    exit 1
  }
}

# design
read_liberty $::env(ETAL_STA_LIB)
read_verilog $::env(ETAL_STA_NETLIST)
link_design etal_ctrl
read_spef $::env(ETAL_STA_SPEF)
read_sdc $::env(ETAL_STA_SDC)
set_propagated_clock [all_clocks]

# parasitics on every driven net
# The clock tree's dummy loads drive no net, so they have nothing to annotate.
set annotation_file [file join [pwd] annotation_$::env(ETAL_STA_CORNER).rpt]
report_parasitic_annotation -report_unannotated > $annotation_file
set stream [open $annotation_file]
set annotation [read $stream]
close $stream
if {![regexp {Found (\d+) unannotated drivers} $annotation -> listed]} {
  puts stderr "sta.tcl: no annotation count in $annotation_file"
  exit 1
}
set unannotated 0
set parsed 0
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> driver]} { continue }
  incr parsed
  set net [get_nets -quiet -of_objects [get_pins $driver]]
  if {[llength $net] == 0 || [llength [get_pins -quiet -of_objects $net]] < 2} { continue }
  incr unannotated
}
if {$parsed != $listed} {
  puts stderr "sta.tcl: $listed unannotated drivers counted, $parsed listed"
  exit 1
}
if {[regexp {Found (\d+) partially unannotated drivers} $annotation -> partly]} {
  incr unannotated $partly
} else {
  puts stderr "sta.tcl: no partial annotation count in $annotation_file"
  exit 1
}
puts "etal_sta unannotated $unannotated"
if {![sta::recovery_removal_checks_enabled]} {
  puts stderr "sta.tcl: recovery and removal checks are off"
  exit 1
}

# worst slack of each check
set worst [dict create]
set path_ends [find_timing_paths -path_delay min_max -group_path_count 9999 -endpoint_path_count 1]
foreach path_end $path_ends {
  set role  [string map {" " _} [$path_end check_role]]
  set slack [expr {[$path_end slack] * 1e9}]
  if {![dict exists $worst $role] || $slack < [dict get $worst $role]} {
    dict set worst $role $slack
  }
}
dict for {role slack} $worst {
  puts [format "etal_sta %s %.4f" $role $slack]
}

# endpoints without a check
# An endpoint with no check passes only where its fan-in starts at input ports alone (the SDC
# cut an asynchronous input at its synchroniser's first flop) or at a tie cell alone.
set unexplained 0
set endpoints [dict create]
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]] {
  dict set endpoints [get_full_name $pin] $pin
}
dict for {name pin} $endpoints {
  if {[llength [find_timing_paths -to $pin -path_delay min_max]] > 0} { continue }
  set starts {}
  set ports 0
  foreach start [get_fanin -to $pin -startpoints_only -flat] {
    if {[get_full_name $start] eq $name} { continue }
    lappend starts $start
    if {[get_property $start is_port]} { incr ports }
  }
  set ties 0
  foreach other [get_pins -quiet -of_objects [get_nets -quiet -of_objects $pin]] {
    set master [get_property [get_cells -of_objects $other] ref_name]
    if {[get_property $other direction] eq "output" && [string match *tie* $master]} {
      incr ties
    }
  }
  if {[llength $starts] > 0 && $ports == [llength $starts]} {
    puts "etal_sta_note asynchronous input endpoint $name"
  } elseif {[llength $starts] == 0 && $ties > 0} {
    puts "etal_sta_note constant endpoint $name"
  } else {
    puts "etal_sta_note unchecked endpoint $name"
    incr unexplained
  }
}
puts "etal_sta endpoints [dict size $endpoints]"
puts "etal_sta unchecked $unexplained"

# slew, capacitance and fanout limits
set drv_file [file join [pwd] drv_$::env(ETAL_STA_CORNER).rpt]
report_check_types -max_slew -max_capacitance -max_fanout -violators > $drv_file
set stream [open $drv_file]
set drv [regexp -all {VIOLATED} [read $stream]]
close $stream
puts "etal_sta drv $drv"

# worst paths, for the log
report_checks -path_delay max -group_path_count 1 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 1 -fields {slew cap fanout}
puts "etal_sta done 1"

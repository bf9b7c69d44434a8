# Timing of the example's routed design at one corner (CORNER=typ or slow)

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc need_file {what path} {
  if {![file isfile $path] || [file size $path] == 0} {
    puts stderr "sta_corner: $what not found or empty: $path"
    exit 1
  }
  return $path
}

# corner and paths
set corner [env_or CORNER slow]
switch -- $corner {
  typ {
    set kit_lib sg13g2_stdcell_typ_1p20V_25C.lib
    set io_lib sg13g2_io_typ_1p2V_3p3V_25C.lib
    set our_lib ogee_typ_1p20V_25C.lib
  }
  slow {
    set kit_lib sg13g2_stdcell_slow_1p08V_125C.lib
    set io_lib sg13g2_io_slow_1p08V_3p0V_125C.lib
    set our_lib ogee_slow_1p08V_125C.lib
  }
  default {
    puts stderr "sta_corner: CORNER must be typ or slow, not '$corner'"
    exit 1
  }
}

if {![info exists ::env(PDK_ROOT)]} {
  puts stderr "sta_corner: PDK_ROOT is not set"
  exit 1
}
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref

set ogee [env_or OGEE [file normalize [file join [file dirname [info script]] .. ..]]]
set work_home [env_or WORK_HOME $ogee/build/orfs_example]
set results [env_or RESULTS_DIR $work_home/results/ihp-sg13g2/one_of_each/base]
set netlist [need_file netlist [env_or NETLIST $results/6_final.v]]
set spef [need_file SPEF [env_or SPEF $results/6_final.spef]]
set sdc [need_file SDC [env_or SDC $results/6_final.sdc]]

set libs [list $kit/sg13g2_stdcell/lib/$kit_lib $ogee/lib/$our_lib]

# IO library only when the netlist has pads
set handle [open $netlist]
set text [read $handle]
close $handle
if {[regexp {sg13g2_IOPad} $text]} {
  lappend libs $kit/sg13g2_io/lib/$io_lib
}

# design
foreach lib $libs {
  read_liberty [need_file Liberty $lib]
}
read_verilog $netlist
link_design -no_black_boxes one_of_each
if {[llength [get_cells *]] == 0} {
  puts stderr "sta_corner: $netlist holds no instances"
  exit 1
}
read_sdc $sdc
read_spef $spef
report_parasitic_annotation

# reports
puts "\ncorner $corner"
foreach lib $libs {
  puts "  $lib"
}
puts "  $netlist"
puts "  $spef"
puts "  $sdc"

report_checks -path_delay max -fields {slew capacitance} -digits 3
report_checks -path_delay min -fields {slew capacitance} -digits 3

puts "\nsetup at $corner"
report_worst_slack -max -digits 3
report_tns -max -digits 3
puts "hold at $corner"
report_worst_slack -min -digits 3
report_tns -min -digits 3

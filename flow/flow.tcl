#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl    Stock OpenROAD flow run of sar_logic
# ==============================================================================
#
# Usage: tclsh flow/flow.tcl [WORK_HOME]   (default build/flow)

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file normalize [lindex [concat $argv build/flow] 0]]

foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($name)]} {
    puts stderr "flow: $name is not set"
    exit 1
  }
}

# Yosys's abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp

# The flow's make must not join a calling make's jobserver. Under make -j 2
# (make test) it raced ahead of its floorplan and stopped with no rule for
# 2_1_floorplan.sdc.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES MAKEFILES} {
  unset -nocomplain ::env($name)
}

set cores [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 1}]
set report $work/logs/ihp-sg13g2/sar_logic/base/6_report.log

# The whole work folder is written afresh when any input is newer than the
# last report, because the flow tracks only the RTL and the SDC.
set inputs [concat [glob $root/flow/*] [list $root/rtl/sar_logic.sv]]
if {[file exists $report]} {
  set built [file mtime $report]
  foreach input $inputs {
    if {[file mtime $input] > $built} {
      file delete -force $work
      break
    }
  }
}
file mkdir $work

set command [list make -C $::env(FLOW_HOME) \
  DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=$cores $report]
set log [open $work/flow.log w]
puts $log $command
close $log
if {[catch {exec {*}$command >>& $work/flow.log} message]} {
  puts stderr "flow: make failed, see $work/flow.log"
  exit 1
}
puts "flow: $report"

# Runs the setup_rise and hold_fall searches of dfxtp_1 at 10 ps slews on two workers,
# in the build folder given, for tests/probe.test to interrupt.
lassign $argv root build
lappend auto_path [file join $root tcl]
package require selvo
set env(SELVO_BUILD) $build
set env(SELVO_JOBS) 2
unset -nocomplain env(SELVO_LAUNCH)
set description [::selvo::cell::load dfxtp_1]
set jobs [::selvo::sample::Jobs row {0.01} {0.01} chain]
puts [::selvo::sample::Measure $description $jobs {} [::selvo::measure::thresholds] \
    [::selvo::constraint::criterion pushout 0.1] [::selvo::cross::width] {setup_rise hold_fall}]

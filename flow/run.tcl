# Stock OpenROAD flow on the sequencer, timed at the slow and fast corners

set flow [file dirname [file normalize [info script]]]
source [file join $flow slack.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file normalize [file join $flow .. build flow]]
}
# one core unless NUM_CORES says otherwise, since signoff runs other benches beside it
set cores [expr {[info exists env(NUM_CORES)] && $env(NUM_CORES) ne "" ? $env(NUM_CORES) : 1}]
if {![string is digit -strict $cores] || $cores < 1} {
    fail "NUM_CORES is '$cores'"
}
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}

# Yosys's abc can hang with a long TMPDIR where TERM is unset, as it may be under signoff.
set env(TMPDIR) /tmp
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $flow config.mk] WORK_HOME=$work NUM_CORES=$cores]

# the flow's own folders and corner libraries
set names {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}
if {[catch {exec -ignorestderr {*}$make --no-print-directory {*}[lmap name $names {list print-$name}]} output]} {
    fail "the flow's configuration can't be read: $output"
}
foreach name $names {
    if {![regexp -line "^$name: (.*\\S)\\s*$" $output -> value]} {
        fail "no $name in the flow's configuration"
    }
    set setting($name) $value
}

# every run starts from synthesis, in the work folder, where the tools may leave files
file mkdir $work
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
cd $work

# Through detailed route to the final database and its GDS. The flow's own LVS
# ('make lvs') fails as installed, so the flow stops here.
set log [file join $work flow.log]
if {[catch {exec {*}$make finish >& $log}]} {
    fail "the flow failed, see $log"
}

# each corner in a session of its own, so that no clock latency mixes the two
set timing {}
foreach corner {slow fast} {
    set env(FLOW_RESULTS) $setting(RESULTS_DIR)
    set env(FLOW_LIBERTY) $setting([string toupper $corner]_LIB_FILES)
    set env(FLOW_SDC) [file join $flow constraint.sdc]
    set path [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $flow timing.tcl] >& $path}]} {
        fail "timing at the $corner corner failed, see $path"
    }
    lappend timing $path
}

if {[catch {
    set slacks [slack::worst $timing]
    set violations [slack::route_violations [file join $setting(LOG_DIR) 5_2_route.json] \
        [file join $setting(REPORTS_DIR) 5_route_drc.rpt]]
} message]} {
    fail $message
}

puts "setup_slack_ns = [dict get $slacks setup]"
puts "hold_slack_ns = [dict get $slacks hold]"
puts "route_violations = $violations"

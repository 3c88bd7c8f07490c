#!/usr/bin/env tclsh
# Measurement script tests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts stage_lib.tcl]
source [file join $root scripts stage_run.tcl]

set passed 0
set failed 0
set missed {}
set known {}
if {[file exists [file join $here known_misses.txt]]} {
    set handle [open [file join $here known_misses.txt] r]
    foreach line [split [read $handle] "\n"] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $handle
}

# Run one case and count it
proc check {name script} {
    global passed failed missed
    if {[catch {uplevel 1 $script} message]} {
        puts "FAIL $name: $message"
        incr failed
        lappend missed $name
    } else {
        puts "ok   $name"
        incr passed
    }
}

# Compare numbers within a tolerance
proc near {got want tolerance} {
    if {abs($got - $want) > $tolerance} {
        error "got $got, want $want (within $tolerance)"
    }
}

# Require a script to fail
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "wrong error: $message"
    }
}

# Write a small waveform file
proc waveform {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] quoshift_tests_[pid]]
file mkdir $scratch

foreach file [lsort [glob -directory [file join $here cases] *.tcl]] {
    puts "cases from [file tail $file]"
    source $file
}

file delete -force $scratch
set unexpected {}
foreach name $missed {
    if {$name ni $known} {
        lappend unexpected $name
    }
}
set listed {}
foreach name $missed {
    if {$name in $known} {
        lappend listed $name
    }
}
if {[llength $listed] > 0} {
    puts "listed misses: [join $listed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]

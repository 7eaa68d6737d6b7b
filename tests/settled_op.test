# Tests of the settled operating point
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts settled_op.tcl]

set cases [file join [file dirname [info script]] cases]

# an RC charged by a 1 V ramp, written by ngspice: v(out) is 0.98845 V at 5 us
test final-known {last point of a raw file, nodes only} -body {
    set nodes [settled::read_final [file join $cases settled_known.raw]]
    list [lsort [dict keys $nodes]] [dict get $nodes in] [format %.5f [dict get $nodes out]]
} -result {{in out} 1.000000000000000e+00 0.98845}

test final-garbled {a value that is no number fails} -body {
    settled::read_final [file join $cases settled_garbled.raw]
} -returnCodes error -match glob -result {settled: unreadable value 'nine'*}

test final-truncated {a file cut inside a point fails} -body {
    settled::read_final [file join $cases settled_truncated.raw]
} -returnCodes error -match glob -result {settled: * ends inside a point}

test final-missing {a missing file fails} -body {
    settled::read_final [file join $cases no_such_file.raw]
} -returnCodes error -match glob -result {settled: no settle data*}

test override-known {a parameter is replaced wherever it stands on its line} -body {
    settled::override ".param rwork=1meg stop=60u\nr1 a b {rwork}\n" {stop=5.1m rwork=100meg}
} -result ".param rwork=100meg stop=5.1m\nr1 a b {rwork}\n"

test override-missing {an unknown parameter fails} -body {
    settled::override ".param rwork=1meg\n" {width=2}
} -returnCodes error -result {settled: no .param width in the deck}

test without-ic {.ic lines go with their continuations, nothing else does} -body {
    settled::without_ic ".ic v(a)=1 v(b)=2\n+ v(c)=3\nr1 a b 1k\n+ tc=0\n"
} -result "\nr1 a b 1k\n+ tc=0\n"

cleanupTests

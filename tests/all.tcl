# Unit tests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
tcltest::configure -verbose {error}

# Keep scratch files out of the source tree
set scratch [file join $root build tests]
file mkdir $scratch
tcltest::configure -tmpdir $scratch

# Run every test file in this interpreter
foreach path [lsort [glob -directory $here *.test]] {
    puts "running [file tail $path]"
    source $path
}

# Print the totals
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

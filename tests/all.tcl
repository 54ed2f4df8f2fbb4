# Test runner
package require tcltest 2.5

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -file *.test -verbose {pass skip error}
tcltest::configure {*}$argv

# keep totals before tcltest resets them
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::totals [list $numTests(Passed) $numTests(Failed) $numTests(Skipped)]
}

# Print the totals last and count a skipped test as a failure, because the suite
# may skip nothing. A test file that stops with an error is named by tcltest above.
proc report_totals {command operation} {
    lassign $::totals passed failed skipped
    set status [lindex $command 1]
    set line "$passed passed, $failed failed"
    if {$skipped > 0} {
        append line ", $skipped skipped"
        set status 1
    }
    if {$status != 0 && $failed == 0 && $skipped == 0} {
        append line " (a test file stopped with an error)"
    }
    puts $line
    exit $status
}
trace add execution exit enter report_totals

exit [tcltest::runAllTests]

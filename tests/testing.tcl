# Small test harness
namespace eval testing {
    variable passed 0
    variable failed 0
    variable current ""
    variable problems {}
}

proc test {name body} {
    set testing::current $name
    set testing::problems {}
    if {[catch {uplevel 1 $body} message]} {
        lappend testing::problems "error: $message"
    }
    if {[llength $testing::problems] == 0} {
        incr testing::passed
        puts "ok   $name"
    } else {
        incr testing::failed
        puts "FAIL $name"
        foreach problem $testing::problems {
            puts "     $problem"
        }
    }
}

proc expect_near {got want tolerance} {
    if {![string is double -strict $got] || abs($got - $want) > $tolerance} {
        lappend testing::problems "got $got, expected $want within $tolerance"
    }
}

proc expect_error {script} {
    if {![catch {uplevel 1 $script}]} {
        lappend testing::problems "no error from: [string trim $script]"
    }
}

# Print the tally for the runner and exit non-zero on a failure
proc finish {} {
    puts "tally: $testing::passed $testing::failed"
    exit [expr {$testing::failed > 0}]
}

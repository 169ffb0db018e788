# the project's own small test harness for measurement procedures

namespace eval t {
    variable passed 0
    variable failed 0
    variable misses {}
}

proc test {name body} {
    if {[catch {uplevel 1 $body} msg]} {
        incr t::failed
        puts "FAIL $name: $msg"
    } else {
        incr t::passed
        puts "ok   $name"
    }
}

proc expect_near {got want tol} {
    if {![string is double -strict $got]} {
        error "got '$got', not a number"
    }
    if {abs($got - $want) > $tol} {
        error "got $got, want $want +- $tol"
    }
}

proc expect_error {body} {
    if {![catch {uplevel 1 $body} msg]} {
        error "no error, returned '$msg'"
    }
}

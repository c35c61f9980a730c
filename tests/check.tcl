# The tests' tally: check NAME OK ?DETAIL? counts a case, fails_with NAME
# SCRIPT PATTERN counts one that must raise an error matching PATTERN.

set passed 0
set failed 0
proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name $detail"
    }
}
proc fails_with {name script pattern} {
    if {[catch {uplevel 1 $script} message]} {
        check $name [string match $pattern $message] "(said: $message)"
    } else {
        check $name 0 "(gave $message, expected an error like '$pattern')"
    }
}

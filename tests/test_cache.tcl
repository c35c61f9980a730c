# Tests of the calibrations shared between bench runs (bench::deck_key,
# bench::reused, bench::release in scripts/bench.tcl): a deck in two run
# folders has one key, and any change in what it includes gives another; a
# filed result is taken with a note, a failed calibration files nothing, and
# a lock whose run has ended is taken over. Decks and folders are written in
# a scratch folder; nothing is simulated.
# Run from the project root:
#   tclsh tests/test_cache.tcl
# Last line: 'N passed, N failed'; exit 1 when any failed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]
source [file join $root tests check.tcl]

set scratch [file join [file normalize /tmp] ruftune_test_cache.[pid]]
file delete -force $scratch
file mkdir $scratch
set bench::cache [file join $scratch cache]
set bench::polls 3

proc write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# A run folder with a header (seed), a netlist and a deck that includes both
# and a project file.
write [file join $scratch cells top.sp] ".subckt top a b\nr1 a b 1k\n.ends\n"
proc run_folder {name seed} {
    global scratch
    set dir [file join $scratch $name]
    write [file join $dir header.spice] "* tt\n.option seed=$seed\n.temp 27\n"
    write [file join $dir cells.spice] ".subckt leaf a b\nr1 a b 2k\n.ends\n"
    set deck [file join $dir cal.sp]
    write $deck "* cal deck\n.include \"$dir/header.spice\"\n.include \"$dir/cells.spice\"\n.include \"$scratch/cells/top.sp\"\nx1 n 0 top\n.end\n"
    return $deck
}

set a [run_folder run_a 1]
set b [run_folder run_b 1]
set c [run_folder run_c 2]
set key_a [bench::deck_key $a]
check "one deck in two run folders has one key" [expr {$key_a eq [bench::deck_key $b]}]
write [file join $scratch run_b cells.spice] "* The cells of bench b\n.subckt leaf a b\nr1 a b 2k\n.ends\n"
check "...also where a comment differs" [expr {$key_a eq [bench::deck_key $b]}]
check "another seed in the header gives another key" [expr {$key_a ne [bench::deck_key $c]}]
write [file join $scratch cells top.sp] ".subckt top a b\nr1 a b 1.1k\n.ends\n"
check "a changed project file that the deck includes gives another key" [expr {$key_a ne [bench::deck_key $a]}]
write [file join $scratch cells top.sp] ".subckt top a b\nr1 a b 1k\n.ends\n"
check "...and the same key once it is back" [expr {$key_a eq [bench::deck_key $a]}]
write [file join $scratch run_d cal.sp] ".include \"$scratch/run_d/nothing.spice\"\n.end\n"
fails_with "a deck that includes a missing file has no key" {bench::deck_key [file join $scratch run_d cal.sp]} "*missing*"

# The first run takes the lock, files its result; the next takes the result.
set result [dict create code 55 err 0 cal_cycles 65.5]
check "the first run finds nothing and holds the lock" \
    [expr {[bench::reused $key_a $a] eq {} && [file exists [file join $bench::cache $key_a.lock]]}]
bench::release $key_a $result $a
check "a filed result frees the lock" [expr {![file exists [file join $bench::cache $key_a.lock]]}]
set again [bench::reused $key_a $b]
check "the next run takes the filed result" [expr {[dict get $again code] == 55 && [dict get $again cal_cycles] == 65.5}]
check "...and keeps a note of where it ran" [file exists [file join $scratch run_b cal.reused]]

# A failed calibration files nothing; the next run runs the deck itself.
set key_c [bench::deck_key $c]
bench::reused $key_c $c
bench::release $key_c {}
check "a failed calibration files nothing and frees the lock" \
    [expr {![file exists [file join $bench::cache $key_c.result]] && ![file exists [file join $bench::cache $key_c.lock]]}]
check "...and the next run holds the lock" [expr {[bench::reused $key_c $c] eq {}}]
bench::release $key_c {}

# A lock whose process has ended is taken over; one whose process lives is
# waited for, and the wait ends by its count of polls.
set dead [exec sh -c {echo $$}]
write [file join $bench::cache $key_c.lock] "$dead\n"
check "a lock whose run has ended is taken over" [expr {[bench::reused $key_c $c] eq {}}]
write [file join $bench::cache $key_c.lock] "[pid] 1\n"
check "a lock with a live id but another start time is taken over" [expr {[bench::reused $key_c $c] eq {}}]
write [file join $bench::cache $key_c.lock] "[bench::process [pid]]\n"
fails_with "a lock held by a live run is waited for, a count of polls at most" {bench::reused $key_c $c} "*did not end in 3 polls*"

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

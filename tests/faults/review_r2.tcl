# The design review's case R2 as a recorded run: the replica's OTA with a
# planted input offset (tests/faults/replica_ota_offset.patch, in a copy of
# the project under build/review_r2/copy) against the project as it is, both
# through the cal bench at tt, nominal draw. The loop sets R C to
# (Vin + Vos) N T / Vth, so tau_err_pct must rise by 100 Vos / Vin.
# Each run freezes the code nearest its own target, so the two figures differ
# from it by up to one code's step in tau; the step is taken from the two runs.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set patch [file join $root tests faults replica_ota_offset.patch]
set work [file join $root build review_r2]
set copy [file join $work copy]
set vin 0.300

proc fail {message} {
    puts stderr "review-r2: $message"
    exit 1
}

# the planted offset, as the patch writes it
set fh [open $patch]
set text [read $fh]
close $fh
if {![regexp -line {^\+vos \S+ \S+ dc ([0-9.]+)m$} $text -> vos_mv]} {
    fail "no offset source found in $patch"
}
set vos [expr {$vos_mv * 1e-3}]

# the copy: every tracked file of the working tree, then the patch
file delete -force $work
file mkdir $copy
cd $root
foreach path [split [string trim [exec git ls-files]] \n] {
    file mkdir [file join $copy [file dirname $path]]
    file copy $path [file join $copy $path]
}
cd $copy
if {[catch {exec patch -p1 --forward --no-backup-if-mismatch < $patch} message]} {
    fail "the patch does not apply: $message"
}
if {[catch {exec make rtl} message]} {
    fail "make rtl failed in the copy: $message"
}

# both runs at once, one ngspice each
set runs {}
foreach {name dir} [list clean $root offset $copy] {
    cd $dir
    set out [file join $work $name]
    set pipe [open "|signoff sim signoff/ruftune.toml cal --corner tt --samples 0 -j 1 --out $out 2>@1" r]
    lappend runs $name $pipe
}
foreach {name pipe} $runs {
    set log [read $pipe]
    if {[catch {close $pipe} message]} {
        puts $log
        fail "the $name run failed: $message"
    }
    set path [file join $work $name spec cal tt command.log]
    if {[catch {open $path} fh]} {
        fail "the $name run left no $path"
    }
    set printed [read $fh]
    close $fh
    foreach figure {tau_err_pct code} {
        if {![regexp -line "^$figure = (\\S+)\$" $printed -> value]} {
            puts $printed
            fail "the $name run printed no $figure"
        }
        set result($name,$figure) $value
    }
}

set expected [expr {100 * $vos / $vin}]
set measured [expr {$result(offset,tau_err_pct) - $result(clean,tau_err_pct)}]
set codes [expr {$result(clean,code) - $result(offset,code)}]
puts [format "planted offset            %.1f mV" $vos_mv]
puts [format "clean  tau_err_pct        %+.3f %%  (code %d)" $result(clean,tau_err_pct) $result(clean,code)]
puts [format "offset tau_err_pct        %+.3f %%  (code %d)" $result(offset,tau_err_pct) $result(offset,code)]
puts [format "expected shift            %+.3f %%  (100 Vos / Vin, Vin = %.3f V)" $expected $vin]
puts [format "measured shift            %+.3f %%" $measured]
if {$codes == 0} {
    fail "the offset did not move the frozen code: not seen"
}
set step [expr {abs($measured / $codes)}]
puts [format "step of one code          %.3f %%  (%d codes apart)" $step $codes]
if {abs($measured - $expected) > $step} {
    fail [format "measured shift differs from the expected by %.3f %%, more than one code" \
        [expr {$measured - $expected}]]
}
puts "review-r2: the planted offset is seen in tau_err_pct by the expected amount, within one code"

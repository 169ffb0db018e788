# signoff run on every configuration in signoff/, then the pending list

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set failed 0
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} continue
    puts "== signoff run $config"
    set status [catch {exec signoff run $config >@ stdout 2>@ stderr} msg]
    if {$status} {
        puts "signoff run $config failed: $msg"
        set failed 1
    }
}
puts "== signoff/pending"
set f [open signoff/pending]
puts [read -nonewline $f]
close $f
exit $failed

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spicerun.tcl]

# The converter carries a MIM in place of the kit's well diode while this holds.
# Once the kit's diode runs, this case fails and the stand-in can go.
test well_diode-1.1 {the kit's p-well diode still stops the transient} -setup {
    set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] coiboot_well_diode_[pid]]
    file mkdir $folder
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set channel [open [file join $root tests cases well_diode_stall.sp] r]
    set deck [string map [list /opt/pdk $pdk] [read $channel]]
    close $channel
    set channel [open [file join $folder well_diode_stall.sp] w]
    puts $channel $deck
    close $channel
} -body {
    catch {spicerun::run [file join $folder well_diode_stall.sp] [file join $folder run.log]}
    set channel [open [file join $folder run.log] r]
    set log [read $channel]
    close $channel
    regexp {Timestep too small; time = [0-9.e+-]+} $log stall
    set stall
} -cleanup {
    file delete -force $folder
} -match glob -result {Timestep too small; time = 1.1*e-08}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [logic::read_log [file join $::cases $name]]
}

set clean_bench "conversions = 3092\nfailures = 0\n"
set clean_reset "reset_samples = 43\nreset_unknowns = 0\n"

# LOGS WITH A KNOWN ANSWER
test logic-1.1 {failures, conversions and unknown bits are each read from their own line} -body {
    set figures [logic::figures [case logic_bench_known.log] [case logic_reset_known.log]]
    list [dict get $figures failures] [dict get $figures conversions] [dict get $figures reset_unknowns]
} -result {2 3092 20}

test logic-1.2 {clean logs read as zero failures and zero unknown bits} -body {
    set figures [logic::figures $clean_bench $clean_reset]
    list [dict get $figures failures] [dict get $figures reset_unknowns]
} -result {0 0}

test logic-1.3 {the failure lines are listed in order} -body {
    llength [logic::failure_lines [case logic_bench_known.log]]
} -result 2

# LOGS THAT MUST FAIL
test logic-2.1 {a bench log cut short before its summary fails} -body {
    logic::figures [case logic_bench_cut.log] $clean_reset
} -returnCodes error -result {failures line is missing}

test logic-2.2 {a garbled failures line fails} -body {
    logic::figures [case logic_bench_garbled.log] $clean_reset
} -returnCodes error -result {failures line is garbled: failures = 0x}

test logic-2.3 {a negative unknown count fails} -body {
    logic::figures $clean_bench [case logic_reset_garbled.log]
} -returnCodes error -result {reset_unknowns line is garbled: reset_unknowns = -1}

test logic-2.4 {a missing reset_unknowns line fails} -body {
    logic::figures $clean_bench "reset_samples = 43\n"
} -returnCodes error -result {reset_unknowns line is missing}

test logic-2.5 {a count that disagrees with the failure lines printed fails} -body {
    logic::figures "FAIL 1.00 ns: s 4, dac is 0100000000 on the MSB trial\nconversions = 3092\nfailures = 0\n" $clean_reset
} -returnCodes error -result {logic bench counts 0 failures but prints 1}

test logic-2.6 {a summary line printed twice fails} -body {
    logic::figures "conversions = 3092\nfailures = 0\nfailures = 0\n" $clean_reset
} -returnCodes error -result {failures line is printed 2 times}

test logic-2.7 {a reset test that looked at nothing fails} -body {
    logic::figures $clean_bench "reset_samples = 0\nreset_unknowns = 0\n"
} -returnCodes error -result {reset test looked at no output}

test logic-2.8 {a bench with no conversion fails} -body {
    logic::figures "conversions = 0\nfailures = 0\n" $clean_reset
} -returnCodes error -result {logic bench completed no conversion}

test logic-2.9 {a missing log fails} -body {
    case logic_no_such.log
} -returnCodes error -match glob -result {log * is missing}

test logic-2.10 {a simulator that exits non-zero fails, even after printing a summary} -setup {
    set log [makeFile {} logic_crash.log]
} -body {
    logic::run $log sh -c {echo "failures = 0"; exit 3}
} -cleanup {
    removeFile logic_crash.log
} -returnCodes error -match glob -result {sh failed (child process exited abnormally) in logic_crash.log:*failures = 0}

cleanupTests

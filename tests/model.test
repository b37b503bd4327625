package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::argv0 tests/model.test
source [file join $root model fit.tcl]

set work [makeDirectory model_work]
set saved_env [array get ::env SIGNOFF_*]
set ::env(SIGNOFF_DIR) $work
set ::env(SIGNOFF_VREF) 1.5
set ::env(SIGNOFF_VCM) 0.8
set image [fit::compile]

proc write_params {lines} {
    set path [file join $::work params.txt]
    fit::write $path [join $lines \n]\n
    return $path
}

proc levels {params values args} {
    set path [file join $::work levels.txt]
    fit::write $path [join $values \n]\n
    fit::model $::image [list +mode=levels +levels=$path +params=$params {*}$args] [file join $::work codes.txt]
}

# IDEAL CONVERTER
# Each level sits a quarter LSB above a code's lower edge, so the code is
# floor(vin / lsb) exactly.
test model-ideal-levels {the ideal model converts held levels to their codes} -body {
    set params [write_params {tau0 0}]
    set values {}
    foreach code {0 1 34 511 512 700 1022 1023} {
        lappend values [format %.9f [expr {($code + 0.25) * 1.5 / 1024}]]
    }
    levels $params $values
} -result {0 1 34 511 512 700 1022 1023}

# A held input has no slope, whatever the tracking lag.
test model-held-lag {a step long before sampling leaves no lag} -body {
    set params [write_params {tau0 5.0 tau1 1.0}]
    set values {}
    foreach code {34 170 989} {
        lappend values [format %.9f [expr {($code + 0.25) * 1.5 / 1024}]]
    }
    levels $params $values
} -result {34 170 989}

# A top plate that sits higher than the reference top reads as a lower input.
test model-pedestal-sign {a positive pedestal lowers the code by its size} -body {
    set params [write_params {pedestal 0.0146484375}]
    levels $params [format %.9f [expr {512.25 * 1.5 / 1024}]]
} -result {502}

test model-offset-sign {a positive comparator offset raises the code} -body {
    set params [write_params {cmp_offset 0.0146484375}]
    levels $params [format %.9f [expr {512.25 * 1.5 / 1024}]]
} -result {522}

# NOISE
# Comparator noise of 10 mV (about 7 LSB) scatters the codes unless +quiet
# leaves it out.
set noisy_values {}
foreach code {34 170 307 443 580 716 853 989} {
    lappend noisy_values [format %.9f [expr {($code + 0.5) * 1.5 / 1024}]]
}

test model-quiet {+quiet leaves out the noise draws} -body {
    set params [write_params {cmp_noise 0.01 temperature 300 array_cap 1e-15}]
    levels $params $noisy_values +quiet
} -result {34 170 307 443 580 716 853 989}

test model-noisy {without +quiet the same noise moves codes} -body {
    set params [write_params {cmp_noise 0.01 temperature 300 array_cap 1e-15}]
    expr {[levels $params $noisy_values] ne {34 170 307 443 580 716 853 989}}
} -result 1

# BAD INPUTS
test model-unknown-parameter {an unknown parameter name fails} -body {
    set params [write_params {w11 0.5}]
    levels $params {0.75}
} -returnCodes error -match glob -result {*unknown parameter*}

test model-garbled-params {a line without a value fails} -body {
    set params [write_params {tau0}]
    levels $params {0.75}
} -returnCodes error -match glob -result {*garbled*}

test model-missing-params {a missing parameter file fails} -body {
    levels [file join $work none.txt] {0.75}
} -returnCodes error -match glob -result {*cannot open*}

removeDirectory model_work
foreach name {SIGNOFF_DIR SIGNOFF_VREF SIGNOFF_VCM} {
    unset ::env($name)
}
array set ::env $saved_env
cleanupTests

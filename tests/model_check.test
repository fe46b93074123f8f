# tcltest cases of scripts/model_check.tcl
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_check.tcl]

test figures-1 {reads the named figures, in the order asked} -body {
    model_check::figures "Circuit: x\nrz_rx = 1.0000000000e+01\nrx_ohm = 1998.6\n" {rx_ohm rz_rx} deck
} -result {rx_ohm 1998.6 rz_rx 1.0000000000e+01}

test figures-2 {a missing figure is an error, never a zero} -body {
    model_check::figures "rx_ohm = 1998.6\n" {rx_ohm rz_rx} "deck dac"
} -returnCodes error -result {deck dac printed no rz_rx}

test figures-3 {a garbled figure is an error} -body {
    model_check::figures "fol_ratio = nan\n" {fol_ratio} "deck core"
} -returnCodes error -result {deck core printed no fol_ratio}

test figures-4 {an overflowing figure is an error} -body {
    model_check::figures "gain_db = 1e999\n" {gain_db} "deck gain"
} -returnCodes error -result {deck gain printed gain_db = 1e999, not a number}

test deck-1 {the x20 decks: G20 at VDD, 10 mV peak in the gain deck; x10 by default} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
} -body {
    set x20 [model_check::deck_text gain_x20 $model_check::gain_deck [list G20 "{vdd}" VPK 5m]]
    set x10 [model_check::deck_text gain $model_check::gain_deck {}]
    list [regexp -inline -line {^VG20 .*$} $x20] [regexp -inline -line {^VIN .*$} $x20] \
        [regexp -inline -line {^VG20 .*$} $x10] [regexp -inline -line {^VIP .*$} $x10] \
        [regexp -all {@[A-Z0-9]+@} $x20$x10] [regexp -inline -line {^\.include header\.spice$} $x10]
} -cleanup {
    unset ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env $saved
} -result {{{VG20 g20 0 {vdd}}} {{VIN inns 0 dc 0.9 sin(0.9 -5m 1k)}} {{VG20 g20 0 0}} {{VIP inps 0 dc 0.9 sin(0.9 10m 1k)}} 0 {{.include header.spice}}}

# A 0.5 mV step (0.25 uA into 2 kOhm) and +3.1 mV before trim: with CAL's half step the search
# stops at code 26, leaving 3.1 - 6 x 0.5 = +0.1 mV. A wrong sign ends at 0 or 63.
test model-1 {the model's gain is its equation's, and one calibration ends where the sign rule puts it} -setup {
    set dir [makeDirectory model_check_test]
} -body {
    set figures [model_check::model $dir {FOL_RATIO 1.0 COPY_RATIO 1.0 RZ_RX 10.0 RX_OHM 2000.0
        IUNIT_UA 0.25 DNL_MSB 0.0 IHALF_UA 0.25 VOS_PRE_MV 3.1 VOS_LATCH_MV 0.0 CMRR_DB 120.0
        VCM_REF 0.9} {gain_model_db offset_after_cal_model_mv trim_model}]
    list [format %.4f [dict get $figures gain_model_db]] \
        [format %.4f [dict get $figures offset_after_cal_model_mv]] [dict get $figures trim_model]
} -cleanup {
    removeDirectory model_check_test
} -result {20.0000 0.1000 26}

# The same 0.5 mV step: range 31.5 steps a side. DNL_MSB of +1 makes the step from 011111 to
# 100000 two steps and the span 64; -0.5 leaves the ordinary step the largest.
test model-2 {the model's trim range and largest step, with the MSB step large and small} -setup {
    set dir [makeDirectory model_check_test]
} -body {
    set out {}
    foreach dnl {1.0 -0.5} {
        set figures [model_check::model $dir [list FOL_RATIO 1.0 COPY_RATIO 1.0 RZ_RX 10.0 \
            RX_OHM 2000.0 IUNIT_UA 0.25 DNL_MSB $dnl IHALF_UA 0.25 VOS_PRE_MV 3.1 \
            VOS_LATCH_MV 0.0 CMRR_DB 120.0 VCM_REF 0.9] {model_trim_range_mv model_trim_step_mv}]
        lappend out [format %.4f [dict get $figures model_trim_range_mv]] \
            [format %.4f [dict get $figures model_trim_step_mv]]
    }
    set out
} -cleanup {
    removeDirectory model_check_test
} -result {16.0000 1.0000 15.6250 0.5000}

# Half the follower ratio doubles the input-referred trim.
test model-3 {the trim figures are referred to the input through the follower} -setup {
    set dir [makeDirectory model_check_test]
} -body {
    set figures [model_check::model $dir {FOL_RATIO 0.5 COPY_RATIO 1.0 RZ_RX 10.0 RX_OHM 2000.0
        IUNIT_UA 0.25 DNL_MSB 0.0 IHALF_UA 0.25 VOS_PRE_MV 0.0 VOS_LATCH_MV 0.0 CMRR_DB 120.0
        VCM_REF 0.9} {model_trim_range_mv model_trim_step_mv}]
    list [format %.4f [dict get $figures model_trim_range_mv]] \
        [format %.4f [dict get $figures model_trim_step_mv]]
} -cleanup {
    removeDirectory model_check_test
} -result {31.5000 1.0000}

cleanupTests

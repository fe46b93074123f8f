# tcltest cases of the real-number model and of scripts/cal_stats.tcl
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts cal_stats.tcl]

# the model against its equations for the parameters given; returns the bench's output
proc model_eq {model args} {
    set dir [file join $::root build model]
    file mkdir $dir
    set ps {}
    foreach {k v} $args { lappend ps -Pmodel_eq_tb.$k=$v }
    exec iverilog -g2012 -s model_eq_tb -o $dir/eq_test.vvp {*}$ps $model \
        [file join $::root tests model_eq_tb.sv]
    return [exec vvp -n $dir/eq_test.vvp]
}

test model-1 {the model's gain, step, half step, CM and latch follow its equations (tt figures)} -body {
    regexp -inline {model_eq_failures = \d+} [model_eq [file join $root model shoal_trim_model.sv]]
} -result {{model_eq_failures = 0}}

test model-2 {the same with unusual parameters, given with -P} -body {
    set out [model_eq [file join $root model shoal_trim_model.sv] FOL_RATIO 0.9 COPY_RATIO 1.05 \
        RZ_RX 7.0 RX_OHM 1500 IUNIT_UA 0.3 DNL_MSB 0.2 IHALF_UA 0.2 VOS_PRE_MV -3.0 \
        VOS_LATCH_MV 1.5 CMRR_DB 50]
    list [regexp -inline {gain [0-9.]+} $out] [regexp -inline {model_eq_failures = \d+} $out]
} -result {{{gain 6.615}} {{model_eq_failures = 0}}}

test model-3 {a model whose set bit lowers V(ZP,ZN) fails the check} -setup {
    set f [open [file join $root model shoal_trim_model.sv]]; set text [read $f]; close $f
    set bad [string map {"return (ixp - ixn) / 2.0;" "return (ixn - ixp) / 2.0;"} $text]
    set copy [makeFile $bad model_swapped.sv]
} -body {
    expr {$bad ne $text && ![regexp {model_eq_failures = 0\M} [model_eq $copy]]}
} -cleanup { removeFile model_swapped.sv } -result 1

test model-4 {a model with twice the gain fails the check} -setup {
    set f [open [file join $root model shoal_trim_model.sv]]; set text [read $f]; close $f
    set bad [string map {"localparam real A     = FOL_RATIO" "localparam real A     = 2.0 * FOL_RATIO"} $text]
    set copy [makeFile $bad model_double.sv]
} -body {
    expr {$bad ne $text && ![regexp {model_eq_failures = 0\M} [model_eq $copy]]}
} -cleanup { removeFile model_double.sv } -result 1

test cal_stats-1 {mean and sigma (n - 1) of a known set} -body {
    lmap x [cal_stats::mean_sigma {1.0 2.0 3.0 4.0}] { format %.6f $x }
} -result {2.500000 1.290994}

test cal_stats-2 {fewer than two values is an error} -body {
    cal_stats::mean_sigma {1.0}
} -returnCodes error -result {fewer than 2 values}

test cal_stats-3 {percentiles, linear between order statistics, either end} -body {
    set s {0.0 1.0 2.0 3.0 4.0 5.0 6.0 7.0 8.0 9.0 10.0}
    list [cal_stats::percentile $s 0] [cal_stats::percentile $s 50] [cal_stats::percentile $s 99] \
        [cal_stats::percentile $s 100]
} -result {0.0 5.0 9.9 10.0}

test cal_stats-4 {the committed table: figures by corner and the run it names} -setup {
    set f [makeFile "# run: CI of commit abc\ntt 1 2 3 4 5 6 7\nss 0 0 0 0 0 0 0\nff -1 -2 -3 -4 -5 -6 -7\n" t4.txt]
} -body {
    lassign [cal_stats::from_table $f] d run
    list $run [dict get $d tt vos_sigma] [dict get $d ff dnl_sigma]
} -cleanup { removeFile t4.txt } -result {{CI of commit abc} 2 -7}

test cal_stats-5 {a garbled table line is an error} -setup {
    set f [makeFile "# run: x\ntt 1 2 3 4 5 six 7\nss 0 0 0 0 0 0 0\nff 0 0 0 0 0 0 0\n" t5.txt]
} -body {
    cal_stats::from_table $f
} -cleanup { removeFile t5.txt } -returnCodes error -match glob -result {*line 2: cannot parse*}

test cal_stats-6 {a table without a corner, or naming no run, is an error} -setup {
    set f [makeFile "# run: x\ntt 1 2 3 4 5 6 7\nss 0 0 0 0 0 0 0\n" t6.txt]
    set g [makeFile "tt 1 2 3 4 5 6 7\nss 0 0 0 0 0 0 0\nff 0 0 0 0 0 0 0\n" t6b.txt]
} -body {
    list [catch {cal_stats::from_table $f} e1] $e1 [catch {cal_stats::from_table $g} e2] $e2
} -cleanup { removeFile t6.txt; removeFile t6b.txt } -match glob \
  -result {1 {*no line for ff} 1 {*no '# run:' line naming the run}}

test cal_stats-7 {a signoff run: rows by corner, pre-trim offsets from the cmrr logs} -setup {
    set d [makeDirectory spec7]
    set rows "row,where,value,unit,netlist\n"
    foreach c {tt ss ff} k {1 2 3} {
        append rows "dac_step_mismatch,$c sample 1,0.5,mV,schematic\ndac_step_mismatch,$c sample 2,0.7,mV,schematic\n"
        append rows "dac_dnl,$c sample 1,0.1,step,schematic\ndac_dnl,$c sample 2,-0.1,step,schematic\n"
        append rows "latch_offset,\"$c, sigma of 20 samples\",$k.5,mV,schematic\n"
        foreach s {1 2} v {1.0 -3.0} {
            file mkdir $d/cmrr/${c}_sample_$s
            set f [open $d/cmrr/${c}_sample_$s/run.log w]; puts $f "offset_pretrim_mv = [expr {$v * $k}]"; close $f
        }
    }
    set f [open $d/values.csv w]; puts -nonewline $f $rows; close $f
} -body {
    set r [cal_stats::from_run $d]
    lmap k {vos_mean vos_sigma latch_sigma step_mean dnl_mean} { format %.4f [dict get $r ss $k] }
} -cleanup { removeDirectory spec7 } -result {-2.0000 5.6569 2.5000 0.6000 0.0000}

test cal_stats-8 {a signoff run without the cmrr logs is an error} -setup {
    set d [makeDirectory spec8]
    set f [open $d/values.csv w]
    puts $f "row,where,value,unit,netlist\nlatch_offset,\"tt, sigma of 20 samples\",1.0,mV,schematic"
    close $f
} -body {
    cal_stats::from_run $d
} -cleanup { removeDirectory spec8 } -returnCodes error -match glob -result {*tt: fewer than 2 values*}

cleanupTests

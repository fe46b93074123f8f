# tcltest cases of scripts/datasheet_table.tcl
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts datasheet_table.tcl]

test num-1 {four significant figures, no exponent} -body {
    list [datasheet::num 19.9314] [datasheet::num 0.00886189] [datasheet::num -0.21906] [datasheet::num 137.26] [datasheet::num 0]
} -result {19.93 0.008862 -0.2191 137.3 0}

test stats-1 {least, median at tt and 27 C, greatest} -body {
    datasheet::stats {{1.0 "tt temp=27 vcm=0.8"} {3.0 "ss temp=-40 vcm=0.8"} {2.0 "tt temp=27 vcm=1.0"}
                      {-1.0 "ff temp=85 vcm=0.8"} {9.0 "tt temp=85 vcm=0.8"}}
} -result {-1.0 1.5 9.0}

test stats-2 {the same values in the other order} -body {
    datasheet::stats {{9.0 "tt temp=85 vcm=0.8"} {-1.0 "ff temp=85 vcm=0.8"} {2.0 "tt temp=27 vcm=1.0"}
                      {3.0 "ss temp=-40 vcm=0.8"} {1.0 "tt temp=27 vcm=0.8"}}
} -result {-1.0 1.5 9.0}

test stats-3 {samples at tt: their median} -body {
    datasheet::stats {{0.3 "tt sample 1"} {-0.2 "tt sample 2"} {0.1 "tt sample 3"} {5 "ss sample 1"}}
} -result {-0.2 0.1 5}

test stats-4 {no values is an error} -body {
    datasheet::stats {}
} -returnCodes error -result {no values}

test conditions-1 {corners in order, temperatures and common modes} -body {
    datasheet::conditions {{1 "ff temp=85 vcm=1.0"} {1 "tt temp=-40 vcm=0.8"} {1 "ss temp=27 vcm=0.8"}} {}
} -result {tt, ss, ff; -40, 27, 85 C; CM 0.8, 1.0 V}

test conditions-2 {samples counted once a run, with their seeds} -body {
    datasheet::conditions {{1 "tt sample 1"} {2 "tt sample 1"} {1 "tt sample 2"} {1 "ss sample 1"} {1 "ss sample 2"}} {1 2 1 2}
} -result {tt, ss; 2 mismatch samples a corner, seeds 1, 2}

test source-1 {the extracted core beside schematic cells} -setup {
    set d [makeDirectory spec1]
    file mkdir [file join $d gain tt_temp_27]
    makeFile "* The cells of bench gain\n* fdccii_follower, extracted by the project\n.subckt fdccii_follower A\n.ends\n* z_mirror, extracted by the project\n.subckt z_mirror A\n.ends\n.subckt bias_gen A\n.ends\n" \
        cells.spice [file join $d gain tt_temp_27]
} -body {
    datasheet::source $d gain
} -cleanup { removeDirectory spec1 } -result {extracted core, other cells schematic}

test read_table-1 {refuses a file that is not signoff's table} -setup {
    set f [makeFile "| Row | Worst |\n|---|---|\n| a | 1 |\n" t1.md]
} -body {
    datasheet::read_table $f
} -cleanup { removeFile t1.md } -returnCodes error -match glob -result {*not a signoff table*}

test splice-1 {no markers: an error} -body {
    datasheet::splice "# Datasheet\n" characteristics "| a |"
} -returnCodes error -match glob -result {the datasheet has no*}

test main-1 {a run folder without values.csv: non-zero exit, the datasheet as it was} -setup {
    set d [makeDirectory emptyspec]
    set sheet [makeFile "x\n<!-- characteristics:begin -->\nold\n<!-- characteristics:end -->\n" sheet.md]
} -body {
    set rc [catch {exec tclsh [file join $root scripts datasheet_table.tcl] $d $sheet} out]
    set f [open $sheet]; set text [read $f]; close $f
    list $rc [string match "*old*" $text]
} -cleanup { removeDirectory emptyspec; removeFile sheet.md } -result {1 1}

cleanupTests

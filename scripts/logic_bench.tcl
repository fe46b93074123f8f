# logic_bench.tcl CELLS_VERILOG_DIR: the logic bench on the RTL and the gate netlist
source [file join [file dirname [info script]] figures.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/logic_bench.tcl CELLS_VERILOG_DIR"
    exit 2
}
set cells [lindex $argv 0]
file mkdir build/logic
set runs [list \
    rtl  [list tests/sar_trim_tb.sv model/shoal_trim_model.sv rtl/sar_trim.sv] {} \
    gate [list tests/sar_trim_tb.sv model/shoal_trim_model.sv build/logic/sar_trim.v $cells/primitives.v $cells/sky130_fd_sc_hd.v] \
         [list -DFUNCTIONAL -DUNIT_DELAY=#1 -DGATE] \
]
# a run that can't finish or count its failures is a failure, never a zero
set total 0
foreach {name files defs} $runs {
    foreach f $files {
        if {![file readable $f]} { puts stderr "logic_bench: missing $f"; exit 1 }
    }
    set vvp build/logic/tb_$name.vvp
    if {[catch {exec iverilog -g2012 -s sar_trim_tb -o $vvp {*}$defs {*}$files 2>@1} out]} {
        puts stderr "logic_bench: $name does not compile:\n$out"
        exit 1
    }
    if {[catch {exec timeout 600 vvp -n $vvp 2>@1} out]} {
        puts stderr "logic_bench: $name did not finish:\n[string range $out end-2000 end]"
        exit 1
    }
    set f [open build/logic/tb_$name.log w]; puts $f $out; close $f
    set figs [figures::parse_log $out]
    if {![dict exists $figs logic_failures]} {
        puts stderr "logic_bench: $name printed no logic_failures (see build/logic/tb_$name.log)"
        exit 1
    }
    set n [dict get $figs logic_failures]
    puts "logic_failures_$name = $n"
    incr total $n
}
puts "logic_failures = $total"

# tcltest cases of scripts/v2spice.tcl, on small netlists made here
package require tcltest 2
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts v2spice.tcl]
source $script

set kit {
* a made-up two-cell kit in the layout of the real one
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB
+ VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
}

proc body {text} {
    # the instance lines and the .subckt line, without the comment
    set keep {}
    foreach l [split $text "\n"] { if {[regexp {^(X|\.subckt)} $l]} { lappend keep $l } }
    return $keep
}

set tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] v2spice_test_[pid]]
file mkdir $tmpdir
proc put {name text} {
    set p [file join $::tmpdir $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc run {args} {
    # the script as a command: exit code, stderr
    set rc [catch {exec tclsh $::script {*}$args 2>@1} out opts]
    if {$rc} { set code [lindex [dict get $opts -errorcode] 2] } else { set code 0 }
    regsub {\n?child process exited abnormally$} $out "" out
    return [list $code $out]
}

test ports-1 {subcircuit ports: VDD VSS, then module ports, buses MSB first in upper case} -body {
    set v {module top(a, y, q);
  input a; wire a;
  output [1:0] y; wire [1:0] y;
  output q;
  sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(y[0]));
  sky130_fd_sc_hd__inv_1 u1 (.A(y[0]), .Y(y[1]));
  sky130_fd_sc_hd__inv_1 u2 (.A(y[1]), .Y(q));
endmodule
}
    lindex [body [v2spice::convert $v $kit]] 0
} -result {.subckt top VDD VSS A Y1 Y0 Q}

test pins-1 {pins by name in the kit's order; VPWR, VPB on VDD and VGND, VNB on VSS} -body {
    set v {module top(a, b, y);
  input a; input b; output y;
  sky130_fd_sc_hd__nand2_1 g (.Y(y), .B(b), .A(a));
endmodule
}
    lindex [body [v2spice::convert $v $kit]] 1
} -result {Xg A B VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1}

test const-1 {constants go to VDD or VSS} -body {
    set v {module top(y, z);
  output y; output z;
  sky130_fd_sc_hd__nand2_1 g (.A(1'h1), .B(1'b0), .Y(y));
  sky130_fd_sc_hd__inv_1 h (.A(1'b1), .Y(z));
endmodule
}
    lrange [body [v2spice::convert $v $kit]] 1 end
} -result {{Xg VDD VSS VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2_1} {Xh VDD VSS VSS VDD VDD Z sky130_fd_sc_hd__inv_1}}

test open-1 {an output left open gets a net of its own} -body {
    set v {module top(y);
  output y;
  sky130_fd_sc_hd__conb_1 t (.HI(y));
endmodule
}
    lindex [body [v2spice::convert $v $kit]] 1
} -result {Xt VSS VSS VDD VDD Y nc_t_LO sky130_fd_sc_hd__conb_1}

test open-2 {an input left open is an error} -body {
    v2spice::convert {module top(y);
  output y;
  sky130_fd_sc_hd__nand2_1 g (.A(y), .Y(y));
endmodule
} $kit
} -returnCodes error -result {v2spice: input B of g (sky130_fd_sc_hd__nand2_1) is not connected}

test cell-1 {an unknown cell is an error} -body {
    v2spice::convert {module top(a, y);
  input a; output y;
  sky130_fd_sc_hd__nokit_1 g (.A(a), .Y(y));
endmodule
} $kit
} -returnCodes error -result {v2spice: unknown cell sky130_fd_sc_hd__nokit_1 (instance g)}

test pin-2 {a pin the cell lacks is an error} -body {
    v2spice::convert {module top(a, y);
  input a; output y;
  sky130_fd_sc_hd__inv_1 g (.A(a), .Z(y));
endmodule
} $kit
} -returnCodes error -result {v2spice: cell sky130_fd_sc_hd__inv_1 has no pin Z (instance g)}

test line-1 {a line not understood is an error} -body {
    v2spice::convert {module top(a, y);
  input a; output y;
  always @(a) y = a;
endmodule
} $kit
} -returnCodes error -match glob -result {v2spice: cannot read the line*}

test assign-1 {an assign makes the port and the driving net one net} -body {
    set v {module top(a, y);
  input a; output y;
  wire n;
  sky130_fd_sc_hd__inv_1 g (.A(a), .Y(n));
  assign y = n;
endmodule
}
    lindex [body [v2spice::convert $v $kit]] 1
} -result {Xg A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1}

test names-1 {inner bus bits and escaped names become plain SPICE names} -body {
    set v {module top(clk, r, q);
  input clk; input r; output q;
  wire [1:0] s;
  wire \odd$name ;
  sky130_fd_sc_hd__dfrtp_1 f0 (.CLK(clk), .D(q), .RESET_B(r), .Q(s[1]));
  sky130_fd_sc_hd__inv_1 \u$1  (.A(s[1]), .Y(\odd$name ));
  sky130_fd_sc_hd__inv_1 u2 (.A(\odd$name ), .Y(q));
endmodule
}
    lrange [body [v2spice::convert $v $kit]] 1 end
} -result {{Xf0 CLK Q R VSS VSS VDD VDD s_1 sky130_fd_sc_hd__dfrtp_1} {Xu_1 s_1 VSS VSS VDD VDD odd_name sky130_fd_sc_hd__inv_1} {Xu2 odd_name VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1}}

test nocells-1 {no cell definitions are copied} -body {
    set v {module top(a, y);
  input a; output y;
  sky130_fd_sc_hd__inv_1 g (.A(a), .Y(y));
endmodule
}
    regexp -all {\.subckt} [v2spice::convert $v $kit]
} -result 1

test cli-1 {command line: writes OUT.spice and exits 0} -body {
    set vin [put ok.v "module top(a, y);\n input a; output y;\n sky130_fd_sc_hd__inv_1 g (.A(a), .Y(y));\nendmodule\n"]
    set k [put kit.spice $kit]
    set o [file join $tmpdir ok.spice]
    list [run -kit $k $vin $o] [file exists $o]
} -result {{0 {}} 1}

test cli-2 {command line: an unknown cell exits 1 and writes nothing} -body {
    set vin [put bad.v "module top(a, y);\n input a; output y;\n sky130_fd_sc_hd__nokit_1 g (.A(a), .Y(y));\nendmodule\n"]
    set k [put kit.spice $kit]
    set o [file join $tmpdir bad.spice]
    lassign [run -kit $k $vin $o] code msg
    list $code $msg [file exists $o] [glob -nocomplain -directory $tmpdir bad.spice*]
} -result {1 {v2spice: unknown cell sky130_fd_sc_hd__nokit_1 (instance g)} 0 {}}

test cli-3 {command line: a missing file exits 1 and writes nothing} -body {
    set k [put kit.spice $kit]
    set o [file join $tmpdir missing.spice]
    lassign [run -kit $k [file join $tmpdir nothere.v] $o] code msg
    list $code [string match "v2spice: cannot read *nothere.v" $msg] [file exists $o]
} -result {1 1 0}

test cli-4 {command line: a missing kit file exits 1} -body {
    set vin [put ok.v "module top(a, y);\n input a; output y;\n sky130_fd_sc_hd__inv_1 g (.A(a), .Y(y));\nendmodule\n"]
    lindex [run -kit [file join $tmpdir nokit.spice] $vin [file join $tmpdir x.spice]] 0
} -result 1

testConstraint pdk [info exists ::env(PDK_ROOT)]
test kit-1 {the real kit's inv_1 order (A VGND VNB VPB VPWR Y), where PDK_ROOT is set} -constraints {
    pdk
} -body {
    set k [v2spice::read_kit [v2spice::read_file $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]]
    dict get $k sky130_fd_sc_hd__inv_1
} -result {A VGND VNB VPB VPWR Y}

cleanupTests
file delete -force $tmpdir

# tcltest cases of scripts/layout_summary.tcl
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts layout_summary.tcl]

set good {{"verdict": "PASS", "figures": {"zm.area_um2": 2314.04, "zm.wiring_fF": 412.42},
 "checks": {"drc": {"items": [{"name": "zm", "status": "pass", "text": "no violation"}]},
            "lvs": {"items": [{"name": "zm", "status": "pass", "text": "24 devices and 12 ports match"}]},
            "spec": {"items": [{"name": "copy_err", "status": "pass", "text": "0.05 % at ss"}]}}}}

test summary-1 {a whole report gives its cell's figures} -body {
    join [lrange [layout_summary::summary zm $good] 1 end] |
} -result {  DRC    pass: no violation|  LVS    pass: 24 devices and 12 ports match|  area   2314.0 um2|  wiring 412.4 fF|  rows   pass: 0.05 % at ss|  SIGNOFF PASS}

test summary-2 {another cell's name finds no figure} -body {
    layout_summary::summary other $good
} -returnCodes error -result {report has no other.area_um2}

test summary-3 {a report without its LVS check is an error} -body {
    layout_summary::summary zm [string map {"\"lvs\"" "\"lvx\""} $good]
} -returnCodes error -result {report has no lvs check}

test summary-4 {a garbled report is an error} -body {
    layout_summary::summary zm [string range $good 0 20]
} -returnCodes error -result {report is not JSON}

cleanupTests

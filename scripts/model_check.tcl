# model_check.tcl: the real-number model against the transistors at one signoff corner
source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval model_check {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The named figures of a log, each a finite number; anything missing or garbled is an error.
proc model_check::figures {text names where} {
    set found [figures::parse_log $text]
    set out {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where printed no $name"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || $number != $number || abs($number) == Inf} {
            error "$where printed $name = $value, not a number"
        }
        dict set out $name $value
    }
    return $out
}

proc model_check::read_text {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc model_check::write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A deck's text: the corner's header and the cells, then the body, its @NAME@ fields from
# fields (a dict; G20 0 and VPK 10m unless given there).
proc model_check::deck_text {name body fields} {
    variable root
    set fields [dict merge {G20 0 VPK 10m} $fields]
    set map {}
    dict for {field value} $fields { lappend map @$field@ $value }
    set text [string map [list @ROOT@ $root @IP@ [string trim $model_check::ip_sources]] $body]
    return "* model_check: $name\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n[string map $map $text]\n.end\n"
}

# One ngspice deck
proc model_check::spice {dir name body names {fields {}}} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    write_text $deck [deck_text $name $body $fields]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set text [read_text $log]
    # ngspice goes on after most errors, and a failed meas keeps its old value
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*|timestep too small.*|simulation\(s\) aborted.*|^.*meas\S* .*failed.*$} $text bad]} {
        error "ngspice on $deck: $bad (see $log)"
    }
    return [figures $text $names "deck $name"]
}

# The model in Icarus: its parameters as a generated include before the model.
proc model_check::model {dir parameters names} {
    variable root
    set defines ""
    dict for {name value} $parameters {
        append defines "`define SHOAL_$name $value\n"
    }
    write_text [file join $dir model_parameters.vh] $defines
    set vvp [file join $dir model_check_tb.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp -s model_check_tb [file join $dir model_parameters.vh] \
                    $root/model/shoal_trim_model.sv $root/rtl/sar_trim.sv $root/bench/model_check_tb.sv \
                    >& [file join $dir iverilog.log]} message]} {
        error "iverilog failed: $message (see $dir/iverilog.log)"
    }
    if {[catch {exec vvp -n $vvp >& [file join $dir model.log]} message]} {
        error "the model's bench failed: $message (see $dir/model.log)"
    }
    return [figures [read_text [file join $dir model.log]] $names "the model's bench"]
}

# shoal_analog's supplies and controls, CAL = 0 at code 100000, G20 from the deck's field, in
# both decks below
set model_check::ip_sources {
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
VEN en 0 {vdd}
VCAL cal 0 0
VG20 g20 0 @G20@
VHALFP halfp 0 0
VLCLK lclk 0 0
VD5 d5 0 {vdd}
VD4 d4 0 0
VD3 d3 0 0
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
}

set model_check::core_deck {
.include @ROOT@/spice/fdccii_core.spice
.include @ROOT@/spice/shoal_analog.spice
.option reltol=1e-6 vntol=1e-9 abstol=1e-14
@IP@
* plateaus of one quasi-static transient, as bench z_mirror: (vd, vcm) = (0, 0.9) (-10m, 0.9)
* (+10m, 0.9) (0, 0.8) (0, 1.0), read at 0.9, 2.9, 4.9, 6.9 and 8.9 s
VVD vd 0 pwl(0 0 1 0 2 -10m 3 -10m 4 10m 5 10m 6 0 9 0)
VCM cm 0 pwl(0 0.9 5 0.9 6 0.8 7 0.8 8 1.0 9 1.0)
EIP inps 0 vol='v(cm)+v(vd)/2'
EIN inns 0 vol='v(cm)-v(vd)/2'
RSP inps inp 1k
RSN inns inn 1k
xa vdd 0 inp inn xp xn xpr xn zpo zno ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctl shoal_analog
VAX xp xpr 0
VAZP zpo zp 0
VAZN zno zn 0
xr xpr xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
* the Z current into a differential short, common mode left to the CMFB loop
VZD zp zn 0
.control
set num_threads=1
save i(vax) i(vazp) i(vazn) v(xp) v(xn) v(xa.xcore.xf.yp) v(xa.xcore.xf.yn)
tran 0.1 9 0 0.25
let izt = (i(vazp)-i(vazn))/2
let vxd = v(xp)-v(xn)
let vyd = v(xa.xcore.xf.yp)-v(xa.xcore.xf.yn)
let ix = vector(5)
let iz = vector(5)
let vx = vector(5)
let vy = vector(5)
let k = 0
foreach t 0.9 2.9 4.9 6.9 8.9
  meas tran ix_plateau find i(vax) at=$t
  meas tran iz_plateau find izt at=$t
  meas tran vx_plateau find vxd at=$t
  meas tran vy_plateau find vyd at=$t
  let ix[k] = ix_plateau
  let iz[k] = iz_plateau
  let vx[k] = vx_plateau
  let vy[k] = vy_plateau
  let k = k + 1
end
let fol_ratio = (vx[2]-vx[1])/(vy[2]-vy[1])
let copy_ratio = (iz[2]-iz[1])/(ix[2]-ix[1])
let slope = (iz[2]-iz[1])/20m
let vos_pre_mv = 1000*iz[0]/slope
let acm = abs(iz[3]-iz[0])
if abs(iz[4]-iz[0]) gt acm
  let acm = abs(iz[4]-iz[0])
end
let cmrr_db = 20*log10(slope*0.1/acm)
print fol_ratio
print copy_ratio
print vos_pre_mv
print cmrr_db
.endc
}

set model_check::dac_deck {
VDD vdd 0 {vdd}
VIB vib 0 {vdd}
IBIAS vib ibias 10u
VEN en 0 {vdd}
xbias vdd 0 ibias en enb vbn vbnc vbpc irefd bias_gen
* sweep points 0 to 4: code 000000, 011111, 100000, 111111, then 111111 with CAL = 1
VJ j 0 0
BD5 d5 0 V = v(vdd)*pwl(v(j), 0,0, 1,0, 2,1, 4,1)
BD4 d4 0 V = v(vdd)*pwl(v(j), 0,0, 1,1, 2,0, 3,1, 4,1)
VD3 d3 d4 0
VD2 d2 d4 0
VD1 d1 d4 0
VD0 d0 d4 0
BCAL cal 0 V = v(vdd)*pwl(v(j), 0,0, 3,0, 4,1)
VHALFP halfp 0 0
VXP xp 0 0.9
VXN xn 0 0.9
xdac vdd 0 d5 d4 d3 d2 d1 d0 cal halfp xp xn irefd trim_dac
* gain_res at the amplifier's levels: X 0.9 +- 10 mV, Z 0.9 +- 100 mV
VRXP rxp 0 0.91
VRXN rxn 0 0.89
VRZP rzp 0 1.0
VRZN rzn 0 0.8
xr rxp rxn rzp rzn 0 gain_res
.control
set num_threads=1
dc VJ 0 4 1
let ixp = -i(vxp)
let ixn = -i(vxn)
let rx = 0.02/(-i(vrxp)[0])
let rz = 0.2/(-i(vrzp)[0])
let rx_ohm = rx
let rz_rx = rz/rx
* the model's unit is that of the lower 31; the MSB group is 32 + DNL_MSB of them
let unit = ixp[1]/31
let iunit_ua = unit*1e6
let dnl_msb = (ixp[2]-ixp[1])/unit - 1
let ihalf_ua = ixn[4]*1e6
print rx_ohm
print rz_rx
print iunit_ua
print dnl_msb
print ihalf_ua
.endc
}

set model_check::latch_deck {
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
VDD vdd 0 {vdd}
* the strobe through the logic's LCLK cell, inputs through 10 kOhm and 2 pF a side, as bench latch;
* V(INP,INN) ramps from -5 to +5 mV over 50 strobes, so the trip point is read to 0.2 mV
VCLKS clks 0 PULSE(0 {vdd} 100n 1n 1n 99n 200n)
xclkdrv clks 0 0 0 vdd vdd clk sky130_fd_sc_hd__xor2_1
VD vd 0 PWL(0 -5m 0.2u -5m 10.2u 5m)
BP sp 0 V=v(vdd)/2 + v(vd)/2
BN sn 0 V=v(vdd)/2 - v(vd)/2
RP sp inp 10k
RN sn inn 10k
CP inp 0 2p
CN inn 0 2p
xl vdd 0 inp inn clk comp strongarm_latch
CC comp 0 5f
.control
set num_threads=1
save v(vdd) v(comp)
tran 1n 10.2u
let vhalf = v(vdd)[0]/2
meas tran t_c when v(comp)=$&vhalf rise=1 td=0.25u
let t_e = floor((t_c - 100e-9)/200e-9)*200e-9 + 100e-9
let vos_latch_mv = -5 + 10*(t_e - 0.2e-6)/10e-6
print vos_latch_mv
.endc
}

set model_check::gain_deck {
.include @ROOT@/spice/fdccii_core.spice
.include @ROOT@/spice/shoal_analog.spice
@IP@
* bench gain at 1 kHz: 2 x VPK peak differential about 0.9 V (20 mV in x10, 10 mV in x20, whose
* linear range is half), fundamental over the second period
VIP inps 0 dc 0.9 sin(0.9 @VPK@ 1k)
VIN inns 0 dc 0.9 sin(0.9 -@VPK@ 1k)
RSP inps inp 1k
RSN inns inn 1k
xa vdd 0 inp inn xp xn xp xn zp zn ibias en cal g20 halfp d5 d4 d3 d2 d1 d0 lclk comp vctl vctl shoal_analog
xr xp xn zp zn 0 gain_res
CZP zp 0 2p
CZN zn 0 2p
.control
set num_threads=1
save v(zp) v(zn) v(inps) v(inns)
tran 5u 2m 0 5u
let vo = v(zp) - v(zn)
let vi = v(inps) - v(inns)
let w = 2*pi*1e3
let so = vo*sin(w*time)
let co = vo*cos(w*time)
let si = vi*sin(w*time)
let ci = vi*cos(w*time)
meas tran aso integ so from=1m to=2m
meas tran aco integ co from=1m to=2m
meas tran asi integ si from=1m to=2m
meas tran aci integ ci from=1m to=2m
let gain_db = 20*log10(sqrt(aso^2 + aco^2)/sqrt(asi^2 + aci^2))
print gain_db
.endc
}

proc model_check::main {} {
    variable core_deck
    variable dac_deck
    variable latch_deck
    variable gain_deck
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set: run through signoff (make model-check)"
        }
    }
    set dir $::env(SIGNOFF_DIR)

    # x20: the core deck for the copy ratio with the second Z copies on, the gain at 10 mV peak
    set core [spice $dir core $core_deck {fol_ratio copy_ratio vos_pre_mv cmrr_db}]
    set core_x20 [spice $dir core_x20 $core_deck {copy_ratio} [list G20 "{vdd}"]]
    set dac [spice $dir dac $dac_deck {rx_ohm rz_rx iunit_ua dnl_msb ihalf_ua}]
    set latch [spice $dir latch $latch_deck {vos_latch_mv}]
    set gain [spice $dir gain $gain_deck {gain_db}]
    set gain_x20 [spice $dir gain_x20 $gain_deck {gain_db} [list G20 "{vdd}" VPK 5m]]

    set parameters [dict create VCM_REF 0.9 COPY_RATIO_X20 [dict get $core_x20 copy_ratio]]
    foreach {name from} {FOL_RATIO core COPY_RATIO core VOS_PRE_MV core CMRR_DB core RZ_RX dac
                         RX_OHM dac IUNIT_UA dac DNL_MSB dac IHALF_UA dac VOS_LATCH_MV latch} {
        dict set parameters $name [dict get [set $from] [string tolower $name]]
    }
    set model [model $dir $parameters {gain_model_db offset_after_cal_model_mv trim_model
                                       model_trim_range_mv model_trim_step_mv gain_x20_model_db
                                       model_sat_inside model_sat_beyond}]

    dict for {name value} $parameters {
        puts "[string tolower $name] = $value"
    }
    set gain_model [dict get $model gain_model_db]
    set gain_transistors [dict get $gain gain_db]
    puts "gain_model_db = $gain_model"
    puts "gain_transistors_db = $gain_transistors"
    puts "gain_err_db = [expr {$gain_model - $gain_transistors}]"
    set gain_x20_model [dict get $model gain_x20_model_db]
    set gain_x20_transistors [dict get $gain_x20 gain_db]
    puts "gain_x20_model_db = $gain_x20_model"
    puts "gain_x20_transistors_db = $gain_x20_transistors"
    puts "gain_x20_err_db = [expr {$gain_x20_model - $gain_x20_transistors}]"
    puts "model_sat_inside = [dict get $model model_sat_inside]"
    puts "model_sat_beyond = [dict get $model model_sat_beyond]"
    puts "offset_after_cal_model_mv = [dict get $model offset_after_cal_model_mv]"
    puts "trim_model = [dict get $model trim_model]"
    puts "model_trim_range_mv = [dict get $model model_trim_range_mv]"
    puts "model_trim_step_mv = [dict get $model model_trim_step_mv]"
    puts "offset_pretrim_transistors_mv = [dict get $core vos_pre_mv]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch model_check::main message]} {
        puts stderr "model_check: $message"
        exit 1
    }
}

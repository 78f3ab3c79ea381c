# SIZES
set pair {w 10 l 1.5 fingers 12}       ;# each of the four 120 um devices
set load {w 4.5 l 1.5 l_lower 7.5 m 8 strip 4}
set stage2 {w 1.5 l 1.5 m5 18 w6 13.5}
set mirror {w 10 l 2 tail 10 bias 2 ref 2 wout 9 out 12}
set nulling {w 3 l 0.5}
set miller {w 22 units 4}              ;# 4 x 22 um squares make each 44 um Cc
set cmsplit {w 0.84 l 1 cap 10}
set trim {w 0.84 l 7.5 bank {6 6 7} div_w 4 div_l 4 sw_w 0.42 sw_l 0.35 side_w 0.84 inv_nw 0.42 inv_pw 0.84 inv_l 0.15}
set cmref {wa 4 la 8 wl 4 wb 0.42 lb 4 cap 10.5 tail 7}
set sccmfb {sw_w 1 sw_l 0.15 sense 10 switched 10}

source [file join [file dirname [info script]] route.tcl]
source [file join [file dirname [info script]] ota_parts.tcl]

cellname create ota1
load ota1

# FIRST-STAGE LOADS
# The lower devices of both sides share a diffusion on vss in two rows, with the sides swapped in the
# second row. The upper devices of each side share a strip, with the strips in ABBA order.
proc first_stage_loads {} {
    global load
    dict with load {}
    set per_side [expr {2 * $m}]
    set dummy [list nfet $w $l_lower {vss vss} {vss}]
    foreach pattern {{vss xqp vss xqn} {vss xqn vss xqp}} {
        set lower [list nfet $w $l_lower [chain $pattern [expr {$per_side + 1}]] [lrepeat $per_side mid]]
        row [list $dummy $lower $dummy] psub vss
    }

    set dummy [list nfet $w $l {vss vss} {vss}]
    set p [list nfet $w $l [chain {xqp xp} [expr {$strip + 1}]] [lrepeat $strip mid]]
    set n [list nfet $w $l [chain {xqn xn} [expr {$strip + 1}]] [lrepeat $strip mid]]
    set strips [list $dummy]
    foreach side [chain {p n n p} [expr {2 * $per_side / $strip}]] { lappend strips [set $side] }
    lappend strips $dummy
    row $strips psub vss
}

# SECOND STAGE
proc second_stage {} {
    global stage2
    dict with stage2 {}
    set dummy [list nfet $w $l {vss vss} {vss}]
    set nf [expr {4 * $m5}]
    set cols [chain {vss q5p outp q5p vss q5n outn q5n} [expr {$nf + 1}]]
    set gates [chain {xp xp xp xp xn xn xn xn} $nf]
    row [list $dummy [list nfet $w $l $cols $gates] $dummy] psub vss

    # CMFB devices, each in two halves around the shared outn column
    set half [expr {$w6 / 2.0}]
    set dummy [list nfet $half $l {vss vss} {vss}]
    row [list $dummy [list nfet $half $l {outp vss outn vss outp} [lrepeat 4 cmc]] $dummy] psub vss
}

# BIAS, TAIL AND SECOND-STAGE LOADS
proc mirror {} {
    global mirror
    dict with mirror {}
    set drains [concat [lrepeat [expr {$tail / 4}] tail] [lrepeat [expr {$bias / 2}] ibp] tail \
        [lrepeat [expr {$ref / 2}] tref] [lrepeat [expr {$tail / 2 - $tail / 4 - 1}] tail]]
    set cols vdd
    foreach drain $drains { lappend cols $drain vdd }
    set dummy [list pfet $w $l {vdd vdd} {vdd}]
    set tail_strip [list pfet $w $l $cols [lrepeat [expr {[llength $cols] - 1}] ibp]]

    # The end columns serve one finger each, so an odd count splits evenly.
    set cols {}
    for {set k 0} {$k <= $out} {incr k} {
        lappend cols [expr {$k % 2 ? "outn" : "outp"}]
        if {$k < $out} { lappend cols vdd }
    }
    set out_strip [list pfet $wout $l $cols [lrepeat [expr {2 * $out}] ibp]]
    row [list $dummy $tail_strip $dummy $out_strip] nwell vdd
}

# TRIM DAC
# The half units are folded into three rows, each with a part of the bank. A drain at a row end serves one finger.
proc trim_dac {} {
    global trim
    dict with trim {}
    foreach drains {{a0 a3 b3 a2 b2 a3} {a3 b3 a1 b1 b3 a3} {a3 b2 a2 b3 a3 b0}} count $bank {
        set cols [lindex $drains 0]
        foreach drain [lrange $drains 1 end] { lappend cols vdd $drain }
        set units [list pfet $w $l $cols [lrepeat [expr {[llength $cols] - 1}] tb]]
        set part [list pfet $w $l [chain {tb vdd} [expr {$count + 1}]] [lrepeat $count tb]]
        row [list $units $part] nwell vdd
    }
    set strips {}
    foreach bit {0 1 2 3} {
        lappend strips [list pfet $sw_w $sw_l [list xp a$bit side] [list trim$bit t${bit}b]]
        lappend strips [list pfet $sw_w $sw_l [list xn b$bit side] [list trim$bit t${bit}b]]
    }
    lappend strips [list pfet $side_w $sw_l {xn side xp} {trim4 t4b}]
    set inverters {}
    foreach bit {4 3 2 1 0} {
        lappend strips [list pfet18 $inv_pw $inv_l [list t${bit}b vdd] [list trim$bit]]
        lappend inverters [list nfet $inv_nw $inv_l [list t${bit}b vss] [list trim$bit]]
    }
    row $strips nwell vdd
    row $inverters psub vss

    # 4:1 divider, the two output fingers in the middle
    set dummy [list nfet $div_w $div_l {vss vss} {vss}]
    set divider [list nfet $div_w $div_l {vss tref vss tref vss tb vss tref vss tref vss} [lrepeat 10 tref]]
    row [list $dummy $divider $dummy] psub vss
}

# CMFB REFERENCE
# The two pairs share the vref column, with the output gates outermost.
proc cmfb_reference {} {
    global cmref
    dict with cmref {}
    row [list [list pfet $wb $lb {nb vdd} {ibp}] \
        [list pfet $wl $la {ad vdd vref} {ad ad}]] nwell vdd
    row [list [list nfet $wb $lb {nb vss} {nb}] \
        [list nfet $wb $lb {atailp vss atailn} {nb nb}] \
        [list nfet $wa $la {ad atailp vref atailn ad} {outp vcmo vcmo outn}]] psub vss
    capacitors [list [list $cap 1 vref vss] [list $cap 1 vref vdd] [list $tail 1 atailp vss] [list $tail 1 atailn vss]]
}

# Capacitor rows stack in call order, so the SC CMFB capacitors sit on the Miller arrays, beside the outputs.
first_stage_loads
second_stage
miller
sc_cmfb
mirror
input_pair
first_stage_cm
trim_dac
cmfb_reference

finish {inp inn outp outn cms cmc vcmo g1 g2 ibp trim4 trim3 trim2 trim1 trim0 vdd vss}

gds write [file join build layout ota1.gds]
quit -noprompt

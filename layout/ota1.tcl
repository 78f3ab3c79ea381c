# SIZES
set pair {w 10 l 1.5 fingers 6}        ;# each of the four 60 um devices
set load {w 1.5 l 1.5 m 8}
set stage2 {w 1.5 l 1.5 m5 18 m6 9}
set mirror {w 10 l 2 tail 10 bias 2 wout 9 out 9}
set nulling {w 3 l 0.5}
set miller {w 22 units 4}              ;# 4 x 22 um squares make each 44 um Cc
set cmsplit {w 0.42 l 4 cap 10}
set trim {w 0.42 l 4.1 sw_w 0.42 sw_l 0.35 side_w 0.84 inv_nw 0.42 inv_pw 0.84 inv_l 0.15}
set cmref {w7 9 l7 2 wr 1.5 lr 1.5 r5 2 r6 1 wa 4 la 4 wl 2 wb 0.42 lb 4 cap 15}
set sccmfb {sw_w 1 sw_l 0.15 sense 10 switched 7}

source [file join [file dirname [info script]] route.tcl]

cellname create ota1
load ota1

# INPUT PAIR
# Common centroid, 1a 2a over 2b 1b, with a dummy at each end of both rows and one n-well ring.
proc input_pair {} {
    global pair
    dict with pair {}
    set half_p [chain {tail xp} [expr {$fingers + 1}]]
    set half_n [chain {tail xn} [expr {$fingers + 1}]]
    set gate_p [lrepeat $fingers inp]
    set gate_n [lrepeat $fingers inn]
    set dummy [list pfet $w $l {vdd vdd} {vdd}]
    set row_a [list $dummy \
        [list pfet $w $l [concat $half_p [lrange $half_n 1 end]] [concat $gate_p $gate_n]] $dummy]
    set row_b [list $dummy \
        [list pfet $w $l [concat $half_n [lrange $half_p 1 end]] [concat $gate_n $gate_p]] $dummy]
    set first [row $row_a nwell ring]
    set second [row $row_b nwell ring]
    ring n $first $second vdd
}

# FIRST-STAGE LOADS
# Both sides share one diffusion, two fingers of each device in every period of eight.
proc first_stage_loads {} {
    global load
    dict with load {}
    set nf [expr {8 * $m}]
    set cols [chain {vss xqp xp xqp vss xqn xn xqn} [expr {$nf + 1}]]
    set dummy [list nfet $w $l {vss vss} {vss}]
    row [list $dummy [list nfet $w $l $cols [lrepeat $nf mid]] $dummy] psub vss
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
    set nf [expr {4 * $m6}]
    set cols [chain {outp q6p vss q6n outn q6n vss q6p} [expr {$nf + 1}]]
    row [list $dummy [list nfet $w $l $cols [lrepeat $nf cmc]] $dummy] psub vss
}

# BIAS, TAIL AND SECOND-STAGE LOADS
proc mirror {} {
    global mirror
    dict with mirror {}
    set drains [concat [lrepeat [expr {$tail / 4}] tail] [lrepeat [expr {$bias / 2}] ibp] \
        [lrepeat [expr {$tail / 2 - $tail / 4}] tail]]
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

# MILLER COMPENSATION
proc miller {} {
    global nulling miller
    set w [dict get $nulling w]
    set l [dict get $nulling l]
    row [list [list nfet $w $l {zp xqp} {vdd}] [list nfet $w $l {xqn zn} {vdd}]] psub vss
    set side [dict get $miller w]
    set units [dict get $miller units]
    capacitors [list [list $side $units zp outp] [list $side $units zn outn]]
}

# FIRST-STAGE COMMON MODE
# Its own n-well, tied to mid.
proc first_stage_cm {} {
    global cmsplit
    dict with cmsplit {}
    row [list [list pfet $w $l {xp mid xn} {vss vss}]] nwell mid
    capacitors [list [list $cap 1 xp mid] [list $cap 1 xn mid]]
}

# TRIM DAC
proc trim_dac {} {
    global trim
    dict with trim {}
    set drains {a0 a3 b3 a2 b2 a3 b3 a1 b1 b3 a3 b2 a2 b3 a3 b0}
    set cols [lindex $drains 0]
    foreach drain [lrange $drains 1 end] { lappend cols vdd $drain }
    row [list [list pfet $w $l $cols [lrepeat [expr {[llength $cols] - 1}] ibp]]] nwell vdd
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
}

# CMFB REFERENCE
proc cmfb_reference {} {
    global cmref
    dict with cmref {}
    row [list [list pfet $w7 $l7 {rd vdd} {ibp}] \
        [list pfet $wb $lb {nb vdd} {ibp}] \
        [list pfet $wl $la {ad vdd vref} {ad ad}]] nwell vdd
    set cols [concat [chain {vss q5r rd q5r} [expr {2 * $r5 + 1}]] [lrange [chain {vss q6r rd q6r} [expr {2 * $r6 + 1}]] 1 end]]
    set gates [concat [lrepeat [expr {2 * $r5}] mid] [lrepeat [expr {2 * $r6}] vref]]
    row [list [list nfet $wr $lr $cols $gates] \
        [list nfet $wb $lb {nb vss atail} {nb nb}] \
        [list nfet $wa $la {ad atail vref} {rd vcmo}]] psub vss
    capacitors [list [list $cap 1 rd vref] [list $cap 1 vref vss]]
}

# SC CMFB
proc sc_cmfb {} {
    global sccmfb
    dict with sccmfb {}
    set strips {}
    foreach {a b g} {rtp vcmo g1 rbp vref g1 rtn vcmo g1 rbn vref g1 rtp outp g2 rbp cms g2 rtn outn g2 rbn cms g2} {
        lappend strips [list nfet $sw_w $sw_l [list $a $b] [list $g]]
    }
    row $strips psub vss
    capacitors [list [list $sense 1 outp cms] [list $sense 1 outn cms] \
        [list $switched 1 rtp rbp] [list $switched 1 rtn rbn]]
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

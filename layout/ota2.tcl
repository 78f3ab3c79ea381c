# SIZES
set pair {w 24 l 1.5 fingers 1}
set load {w 2 l 0.5 m 3 strip 3}
set stage2 {w 2 l 0.5 m 6}
set mirror {w 10 l 2 tail 3 wout 5 out 6}
set nulling {w 1.5 l 0.5}
set miller {w 27 units 1}
set cmsplit {w 0.42 l 4 cap 7}
set cmref {wa 4 la 4 wl 2 wb 0.42 lb 4 cap 15}
set sccmfb {sw_w 1 sw_l 0.15 sense 7 switched 5}

source [file join [file dirname [info script]] route.tcl]
source [file join [file dirname [info script]] ota_parts.tcl]

cellname create ota2
load ota2

# FIRST-STAGE LOADS
# The lower devices of both sides share a diffusion on vss in two rows, with the sides swapped in the
# second row. The upper devices of each side share a strip, with the strips in ABBA order.
proc first_stage_loads {} {
    global load
    dict with load {}
    set per_side [expr {2 * $m}]
    set dummy [list nfet $w $l {vss vss} {vss}]
    foreach pattern {{vss xqp vss xqn} {vss xqn vss xqp}} {
        set lower [list nfet $w $l [chain $pattern [expr {$per_side + 1}]] [lrepeat $per_side mid]]
        row [list $dummy $lower $dummy] psub vss
    }

    set p [list nfet $w $l [chain {xqp xp} [expr {$strip + 1}]] [lrepeat $strip mid]]
    set n [list nfet $w $l [chain {xqn xn} [expr {$strip + 1}]] [lrepeat $strip mid]]
    set strips [list $dummy]
    foreach side [chain {p n n p} [expr {2 * $per_side / $strip}]] { lappend strips [set $side] }
    lappend strips $dummy
    row $strips psub vss
}

# SECOND STAGE
# The common-source and CMFB devices are stacked pairs in one interdigitated pattern, and each row ends
# with its slice of the CMFB replica.
proc second_stage {} {
    global stage2
    dict with stage2 {}
    set dummy [list nfet $w $l {vss vss} {vss}]
    set nf [expr {4 * $m}]
    set signal [chain {xp xp xp xp xn xn xn xn} $nf]
    set common [lrepeat $nf cmc]
    foreach {tap gates replica_gate} [list q5 $signal mid q6 $common vref] {
        set cols [chain [list vss ${tap}p outp ${tap}p vss ${tap}n outn ${tap}n] [expr {$nf + 1}]]
        set replica [list nfet $w $l [list vss ${tap}r rd] [list $replica_gate $replica_gate]]
        row [list $dummy [list nfet $w $l $cols $gates] $dummy $replica $dummy] psub vss
    }
}

# BIAS, TAIL AND SECOND-STAGE LOADS
proc mirror {} {
    global mirror
    dict with mirror {}
    set dummy [list pfet $w $l {vdd vdd} {vdd}]
    set cols [concat ibp [chain {vdd tail} [expr {$tail + 1}]]]
    set tail_strip [list pfet $w $l $cols [lrepeat [expr {$tail + 1}] ibp]]

    # The end columns serve one finger each, so an odd count splits evenly.
    set cols {}
    for {set k 0} {$k <= $out} {incr k} {
        lappend cols [expr {$k % 2 ? "outn" : "outp"}]
        if {$k < $out} { lappend cols vdd }
    }
    set out_strip [list pfet $wout $l $cols [lrepeat [expr {2 * $out}] ibp]]
    set replica [list pfet $wout $l {vdd rd} {ibp}]
    row [list $dummy $tail_strip $dummy $out_strip $replica [list pfet $wout $l {vdd vdd} {vdd}]] nwell vdd
}

# CMFB REFERENCE
proc cmfb_reference {} {
    global cmref
    dict with cmref {}
    row [list [list pfet $wb $lb {nb vdd} {ibp}] \
        [list pfet $wl $la {ad vdd vref} {ad ad}]] nwell vdd
    row [list [list nfet $wb $lb {nb vss atail} {nb nb}] \
        [list nfet $wa $la {ad atail vref} {rd vcmo}]] psub vss
    capacitors [list [list $cap 1 rd vref] [list $cap 1 vref vss]]
}

# Every row that touches xp and xn is drawn first, which keeps their trunks short. Capacitor rows stack in call
# order, so the SC CMFB capacitors sit on the Miller capacitors, beside the outputs.
input_pair
first_stage_loads
first_stage_cm
second_stage
miller
sc_cmfb
mirror
cmfb_reference

# Bias, supply and common-mode trunks stand between the signal trunks, and no trunk of one side runs beside a
# trunk of the other side. Side by side, xn and outp coupled 4.6 fF, which the second stage turns into a negative
# Miller capacitance.
finish {inp inn outp outn cms cmc vcmo g1 g2 ibp vdd vss} {ibp xp mid xn vss outp zp xqp vdd xqn zn outn vcmo}

gds write [file join build layout ota2.gds]
quit -noprompt

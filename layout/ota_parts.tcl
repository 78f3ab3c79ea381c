# INPUT PAIR
# Common centroid, 1a 2a over 2b 1b, with a dummy at each end of both rows and one n-well ring. The first half is
# reversed so that a single finger shares its tail with the other half; an even finger count reads the same
# either way.
proc input_pair {} {
    global pair
    dict with pair {}
    set half_p [chain {tail xp} [expr {$fingers + 1}]]
    set half_n [chain {tail xn} [expr {$fingers + 1}]]
    set gate_p [lrepeat $fingers inp]
    set gate_n [lrepeat $fingers inn]
    set dummy [list pfet $w $l {vdd vdd} {vdd}]
    set row_a [list $dummy \
        [list pfet $w $l [concat [lreverse $half_p] [lrange $half_n 1 end]] [concat $gate_p $gate_n]] $dummy]
    set row_b [list $dummy \
        [list pfet $w $l [concat [lreverse $half_n] [lrange $half_p 1 end]] [concat $gate_n $gate_p]] $dummy]
    set first [row $row_a nwell ring]
    set second [row $row_b nwell ring]
    ring n $first $second vdd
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

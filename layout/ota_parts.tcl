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

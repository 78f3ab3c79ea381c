# SIZES
set pump_cap 9                         ;# xca and xcb, um square
set boot_cap 5.5                       ;# xcboot

source [file join [file dirname [info script]] route.tcl]
set trunk_pitch 1.2                    ;# wider than ota1's, against coupling into the boosted nets

cellname create boost
load boost

# OUTPUT STAGE AND DOUBLER
# The thick-oxide NMOS share one p-tap guard ring on vss. The doubler is one strip on a shared vdd column,
# so xpa and xpb mirror each other about it. xon is four fingers of a quarter width.
proc doubler_and_pull_down {} {
    set doubler [row [list [list nfet5 3 0.5 {pump_a vdd pump_b} {pump_b pump_a}] \
        [list nfet5 1 0.5 {vdd top} {pump_a}]] psub ring]
    set pull_down [row [list [list nfet5 1 0.5 {clamp_gate vss} {clock_a}] \
        [list nfet5 3 0.5 {charge_gate vss} {window}] \
        [list nfet5 2 0.5 {vss g vss g vss} [lrepeat 4 nmos_gate]]] psub ring]
    ring mvp $doubler $pull_down vss
}

# Each thick-oxide PMOS well has its own n-tap ring on its body net. The wells on top load the boosted node
# through their junctions to the substrate, so they are kept small: the output PMOS and the precharge PMOS are
# drawn as two fingers of half width (netgen merges them).
proc output_pull_up {} {
    set pull_up [row [list [list pfet5 2 0.5 {top g top} {pmos_gate pmos_gate}]] nwell ring]
    tight_ring mvn $pull_up top
}

# CLAMP AND PRECHARGE
# Thin-oxide PMOS on their own n-well, tied to top.
proc clamp_and_precharge {} {
    row [list [list pfet 2 0.35 {top vdd g vdd} {clamp_gate charge_gate charge_gate}]] nwell {tight top}
}

# GATE DRIVE OF CLAMP AND PRECHARGE
# pump_b charges both wells and both gate nodes in every active phase, so their rings are tight as well.
proc gate_drive {} {
    set charge [row [list [list pfet5 0.42 0.5 {vdd pump_max pump_b} {pump_b vdd}] \
        [list pfet5 2 0.5 {pump_b charge_gate} {clock_a}] \
        [list pfet5 0.42 1 {charge_gate top} {clamp_gate}]] nwell ring]
    tight_ring mvn $charge pump_max
    set clamp [row [list [list pfet5 2 0.5 {clamp_gate pump_b} {clock_a}] \
        [list pfet5 0.42 0.5 {pump_b vdd} {clamp_gate}]] nwell ring]
    tight_ring mvn $clamp pump_b
}

# LOGIC
# Delay chains, precharge window, pump clocks, bottom-plate drive and output gate logic, NMOS row under PMOS row.
# At l = 0.15 um the generator alternates the gate contacts of a multi-finger device between top and bottom,
# so those devices are drawn one finger to a strip.
proc logic {} {
    row [list [list nfet 0.42 1 {delay1 vss delay2} {in delay1}] \
        [list nfet 0.42 1 {delay3 vss} {delay2}] \
        [list nfet 0.84 0.15 {late vss} {delay3}] \
        [list nfet 0.42 0.6 {delay5 vss delay6} {late delay5}] \
        [list nfet 0.42 0.6 {delay7 vss lift} {delay6 delay7}]] psub vss
    row [list [list pfet 0.42 1 {delay1 vdd delay2} {in delay1}] \
        [list pfet 0.42 1 {delay3 vdd} {delay2}] \
        [list pfet 1.68 0.35 {late vdd} {delay3}] \
        [list pfet 0.42 0.35 {delay5 vdd delay6} {late delay5}] \
        [list pfet 0.42 0.35 {delay7 vdd lift} {delay6 delay7}] \
        [list pfet 0.42 0.35 {in_bar vdd} {in}]] nwell vdd

    row [list [list nfet 0.42 0.15 {in_bar vss} {in}] \
        [list nfet 0.84 0.15 {vss window} {in_bar}] \
        [list nfet 0.84 0.15 {window vss} {late}] \
        [list nfet 1.5 0.15 {clock_a clock_a_stack} {late}] \
        [list nfet 1.5 0.15 {clock_a_stack vss} {in}] \
        [list nfet 1 0.15 {clock_b vss} {clock_a}] \
        [list nfet 0.84 0.15 {lift_bar lift_stack} {lift}] \
        [list nfet 0.84 0.15 {lift_stack vss} {in}] \
        [list nfet 0.42 0.15 {bottom vss} {lift_bar}]] psub vss
    row [list [list pfet 1.68 0.35 {vdd window_stack window} {in_bar late}] \
        [list pfet 1.5 0.35 {vdd clock_a vdd} {late in}] \
        [list pfet 3 0.35 {clock_b vdd} {clock_a}] \
        [list pfet 0.84 0.35 {vdd lift_bar vdd} {lift in}] \
        [list pfet 1.5 0.35 {bottom vdd} {lift_bar}]] nwell vdd

    row [list [list nfet 0.42 0.35 {bottom_bar vss bottom_delayed} {bottom bottom_bar}] \
        [list nfet 0.84 0.15 {pmos_gate pmos_gate_stack} {late}] \
        [list nfet 0.84 0.15 {pmos_gate_stack vss} {in}] \
        [list nfet 0.84 0.15 {vss pmos_gate_stack} {bottom_delayed}] \
        [list nfet 0.42 0.15 {pmos_gate_bar vss} {pmos_gate}] \
        [list nfet 0.84 0.15 {vss nmos_gate} {in}] \
        [list nfet 0.84 0.15 {nmos_gate vss} {pmos_gate_bar}]] psub vss
    row [list [list pfet 0.42 0.35 {bottom_bar vdd bottom_delayed} {bottom bottom_bar}] \
        [list pfet 0.84 0.35 {pmos_gate vdd} {late}] \
        [list pfet 1.68 0.35 {pmos_gate pmos_gate_pullup vdd} {in bottom_delayed}] \
        [list pfet 0.84 0.35 {pmos_gate_bar vdd} {pmos_gate}] \
        [list pfet 2 0.35 {vdd nmos_gate_pullup nmos_gate} {in pmos_gate_bar}]] nwell vdd
}

# CAPACITORS
# One above the other beside the trunks, the bootstrap capacitor lowest, next to the output stage.
proc pump_and_boot {} {
    global pump_cap boot_cap
    capacitors [list [list $boot_cap 1 top bottom]]
    capacitors [list [list $pump_cap 1 pump_a clock_a]]
    capacitors [list [list $pump_cap 1 pump_b clock_b]]
}

# The rows on top and g are drawn first and together, so their trunks stay short. The trunks nearest the rows
# carry the nets that rise together in the lift (g, top, bottom and the pump_b group), so the coupling between
# them costs no boosted level.
doubler_and_pull_down
output_pull_up
clamp_and_precharge
gate_drive
logic
pump_and_boot

finish {in g vdd vss} {g top bottom pump_b clamp_gate charge_gate pump_max}

gds write [file join build layout boost.gds]
quit -noprompt

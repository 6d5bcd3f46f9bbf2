# Flecal ladder plan
# The netlist generator and the layout script both read these sizes.

namespace eval ladder {
    # main unit, rppd strip in um
    variable unit_w 1
    variable unit_l 80

    # R is strings x units in series, 2R two R in series, Rf strings x units
    variable r_strings 3
    variable r_units 3
    variable rf_strings 3
    variable rf_units 5

    # code legs 0 to 11 and the termination (index 12)
    variable legs 13

    # switch fingers in um
    variable finger_w 0.3
    variable finger_l 0.13

    # lead capacitor across each Rf, cap_cmim side in um
    variable lead_side 36.5

    # sub-ladder unit
    variable sub_unit_w 0.5
    variable sub_unit_l 1280
    variable sub_bits 10
}

# Fingers of a main-ladder switch: one on bit 0 and the termination, doubling with the bit
proc ladder::fingers {leg} {
    variable legs
    if {$leg == $legs - 1} {
        return 1
    }
    return [expr {1 << $leg}]
}

# Fingers of a sub-ladder switch: one up to s5, then doubling to s9; index 10 terminates
proc ladder::sub_fingers {leg} {
    if {$leg >= 6 && $leg <= 9} {
        return [expr {1 << ($leg - 5)}]
    }
    return 1
}

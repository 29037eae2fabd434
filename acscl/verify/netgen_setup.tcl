# netgen setup of a cell's LVS: the kit's setup, then MOS fingers compared one by one.
# The kit's setup adds W over parallel devices before it compares, so one finger off by more
# than the tolerance still matches when its siblings make up the sum. Our layouts are drawn
# finger by finger from the schematic: every finger must match its own W and L.
# ACSCL_KIT_SETUP names the kit's setup file (acscl/verify/lvs.py sets it).
source $env(ACSCL_KIT_SETUP)

foreach c {1 2} {
    foreach dev [set cells$c] {
        if {[regexp {^sky130_fd_pr__[np]fet_} $dev]} {
            property "-circuit$c $dev" parallel disable
        }
    }
}

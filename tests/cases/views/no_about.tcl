# Setup with a cell that has no about line

set domains {switched VPWR always_on VDDC}
set cells {
    uvhold_sc__inv_1 {
        domain switched grid plain functions {Y !A}
    }
}

# Setup that puts the LECTOR inverter in the switched domain

set domains {switched VPWR always_on VDDC}
set cells {
    uvhold_sc__tap_1 {about "Tap cell"}
    uvhold_sc__fill_1 {about "Fill cell, one site"}
    uvhold_sc__fill_2 {about "Fill cell, two sites"}
    uvhold_sc__fill_4 {about "Fill cell, four sites"}
    uvhold_sc__fill_8 {about "Fill cell, eight sites"}
    uvhold_sc__inv_1 {
        about "Inverter on the switched supply"
        domain switched grid plain functions {Y !A}
    }
    uvhold_sc__lector_inv_1 {
        about "LECTOR inverter"
        domain switched grid lector functions {Y !A} settle 50000
    }
}

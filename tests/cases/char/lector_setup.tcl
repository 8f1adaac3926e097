# LECTOR test setup

set library test_lector
set config signoff/uvhold.toml
set limits tests/cases/char/corners.toml
set lef lef/{cell}.lef

set supplies {VPWR vdd VDDC vdd VPB vdd VGND 0 VNB 0}
set pg_types {VPWR primary_power VDDC backup_power VGND primary_ground VPB nwell VNB pwell}
set domains {switched VPWR always_on VDDC}

set grids {
    lector {
        slews {0.01 1.25 800}
        loads {0.0005 0.02}
        limit 20000
        capacitance {1 0}
    }
}

set cells {
    uvhold_sc__lector_inv_1 {domain always_on grid lector functions {Y !A} settle 50000}
}

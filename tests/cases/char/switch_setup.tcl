# Header switch test setup

set library test_switch
set config signoff/uvhold.toml
set limits tests/cases/char/corners.toml
set lef lef/{cell}.lef

set supplies {VPWR vdd VDDC vdd VPB vdd VGND 0 VNB 0}
set pg_types {VPWR primary_power VDDC backup_power VGND primary_ground VPB nwell VNB pwell}
set domains {switched VPWR always_on VDDC}

set grids {
    plain {
        slews {0.01 0.05}
        loads {0.0005 0.005}
        limit 100
        capacitance {1 0}
    }
}

set cells {
    uvhold_sc__inv_1 {domain switched grid plain functions {Y !A}}
    uvhold_sc__header_2 {kind switch drives VPWR off SLEEP domain always_on grid plain functions {SLEEP_ACK SLEEP}}
}

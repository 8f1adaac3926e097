# Header switch test setup

set domains {switched VPWR always_on VDDC}
set cells {
    uvhold_sc__header_40 {
        about "Header power switch: VDDC to VPWR through its pfet_01v8_hvt fingers, off while SLEEP is high"
        kind switch drives VPWR off SLEEP domain always_on grid plain functions {SLEEP_ACK SLEEP}
        figures tests/cases/views/header_figures.toml
    }
}

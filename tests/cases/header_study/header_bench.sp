Header bench stand-in for the sweep tests

* Two headers in a chain on one rail
XH1 sleep ack1 vddc1 0 0 vddc rail2 uvhold_sc__header_34
XH2 ack1 ack2 vddc2 0 0 vddc rail6 uvhold_sc__header_34
.end

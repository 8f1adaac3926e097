Retention flip-flop
===================

``uvhold_sc__retention_dff_1`` is the compare register's flip-flop. It is a
positive-edge master-slave flip-flop on VPWR with a balloon latch on VDDC, so
it keeps its value while the header holds VPWR at ground. It has no reset.

Circuit
-------

The schematic is ``cells/uvhold_sc__retention_dff_1/uvhold_sc__retention_dff_1.sch``.
Every pfet is a pfet_01v8_hvt and every nfet an nfet_01v8, all at
L = 0.15 um. Every device is 0.42 um wide except the output inverter.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Stage
     - Supply
     - Devices and function
   * - Local clock buffer
     - VPWR
     - Two inverters, 0.42/0.42 um. CLK drives only the first one, whose
       output (clk_n) and the second one's (clk_p) drive the clocked devices.
   * - Master
     - VPWR
     - A transmission gate from D, open while CLK is low, an inverter, and a
       feedback inverter clocked to hold while CLK is high.
   * - Slave
     - VPWR
     - A transmission gate from the master, open while CLK is high, an
       inverter, and a feedback inverter clocked to hold while CLK is low.
       The feedback inverter also carries a series pair gated by RESTORE,
       so it lets go while the balloon drives the slave.
   * - Output
     - VPWR
     - An inverter of 0.65/1.0 um from the slave to Q.
   * - SAVE and RESTORE buffers
     - VDDC
     - Two inverters each, giving the true and inverted forms.
   * - Balloon
     - VDDC
     - A transmission gate from the slave, open while SAVE is high, an
       inverter, and a feedback inverter cut off while SAVE is high.
   * - Restore gate
     - (between)
     - A transmission gate from the balloon's inverter to the slave, open
       while RESTORE is high.

Every latch holds through clocked feedback, so no write is a ratioed fight
and the cell behaves the same at all five of the kit's process corners. With
SAVE and RESTORE low, both transmission gates between the slave and the
balloon are off, with their gates at the VDDC rails, so a collapsing VPWR
cannot reach the balloon.

Save and restore sequence
-------------------------

You run the sequence below. The block's state machine does it once per
sleep.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Step
     - Signal and time
     - What holds the value
   * - 1
     - The last write: a rising CLK edge, then CLK held low.
     - The slave, on VPWR.
   * - 2
     - SAVE high for at least one pulse width, then low.
     - The slave, and the balloon from SAVE rising on.
   * - 3
     - SLEEP rises. The header turns off and discharges VPWR.
     - The balloon, on VDDC alone.
   * - 4
     - SLEEP falls after the sleep interval. Wait until VPWR is back.
     - The balloon. The master and slave power up in any state.
   * - 5
     - RESTORE high for at least one pulse width, then low. CLK is still
       low.
     - The balloon drives the slave, and Q shows the stored value.
   * - 6
     - CLK may run again.
     - The slave, on VPWR.

CLK must be low from step 2 until RESTORE has fallen, SAVE and RESTORE must
never be high together, and both must be low while SLEEP is high. With CLK
high during RESTORE, the master and the balloon drive the slave at once
(review finding 6).

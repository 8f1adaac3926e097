// Retention flip-flop bench, for Icarus: USE_POWER_PINS adds the supply cases

`timescale 1ns / 1ps
`default_nettype none

module retention_bench;
    reg clk = 1'b0;
    reg d = 1'b0;
    reg save = 1'b0;
    reg restore = 1'b0;
    wire q;
`ifdef USE_POWER_PINS
    reg vpwr_level = 1'b1;
    reg vddc_level = 1'b1;
    reg vgnd_level = 1'b0;
    wire vpwr = vpwr_level;
    wire vddc = vddc_level;
    wire vgnd = vgnd_level;

    uvhold_sc__retention_dff_1 dut (
        .Q(q), .CLK(clk), .D(d), .RESTORE(restore), .SAVE(save),
        .VDDC(vddc), .VGND(vgnd), .VNB(vgnd), .VPB(vddc), .VPWR(vpwr)
    );
`else
    uvhold_sc__retention_dff_1 dut (.Q(q), .CLK(clk), .D(d), .RESTORE(restore), .SAVE(save));
`endif

    // Print Q after it settles
    task show(input [8*24-1:0] label);
        begin
            #2;
            $display("STATE %0s Q=%b", label, q);
        end
    endtask

    // Set D, then give one full CLK cycle that ends low
    task cycle(input value);
        begin
            d = value;
            #5 clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    endtask

    // Pulse SAVE or RESTORE with CLK low
    task pulse_save;
        begin
            #2 save = 1'b1;
            #3 save = 1'b0;
            #2;
        end
    endtask

    task pulse_restore;
        begin
            #2 restore = 1'b1;
            #3 restore = 1'b0;
            #2;
        end
    endtask

    // Give a CLK high pulse from low, with D set beforehand
    task high_pulse(input value, input realtime width);
        begin
            d = value;
            #5 clk = 1'b1;
            #(width) clk = 1'b0;
            #5;
        end
    endtask

    // Give a CLK low pulse from high, with D set while CLK is high
    task low_pulse(input value, input realtime width);
        begin
            #5 clk = 1'b1;
            #5 d = value;
            #5 clk = 1'b0;
            #(width) clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    endtask

    initial begin
        // Capture both levels on rising edges
        #5;
        cycle(1'b1);
        show("capture_1");
        cycle(1'b0);
        show("capture_0");

        // Hold Q through the falling edge and while CLK is low
        d = 1'b1;
        #5 clk = 1'b1;
        #5 d = 1'b0;
        show("rise_1");
        clk = 1'b0;
        show("fall_holds_1");
        #5 d = 1'b1;
        #5 d = 1'b0;
        show("low_holds_1");
        #5 clk = 1'b1;
        #5 d = 1'b1;
        show("rise_0");
        clk = 1'b0;
        show("fall_holds_0");
        #5 d = 1'b0;
        #5 d = 1'b1;
        show("low_holds_0");

        // Save a 1, clock a 0 over it, and restore the 1
        cycle(1'b1);
        pulse_save;
        cycle(1'b0);
        show("overwritten_0");
        pulse_restore;
        show("restored_1");

        // Save a 0, clock a 1 over it, and restore the 0
        cycle(1'b0);
        pulse_save;
        cycle(1'b1);
        show("overwritten_1");
        pulse_restore;
        show("restored_0");

        // Spoil Q with pulses short of 0.5 ns, and keep it with pulses of at least 0.5 ns
        cycle(1'b0);
        high_pulse(1'b1, 0.1);
        show("runt_high_100ps");
        cycle(1'b1);
        show("recovered_high");
        high_pulse(1'b0, 0.499);
        show("runt_high_499ps");
        cycle(1'b0);
        high_pulse(1'b1, 0.5);
        show("high_500ps");
        high_pulse(1'b0, 0.55);
        show("high_550ps");
        low_pulse(1'b1, 0.1);
        show("runt_low_100ps");
        cycle(1'b0);
        show("recovered_low");
        low_pulse(1'b1, 0.499);
        show("runt_low_499ps");
        cycle(1'b1);
        low_pulse(1'b0, 0.5);
        show("low_500ps");
        low_pulse(1'b1, 0.55);
        show("low_550ps");

`ifdef USE_POWER_PINS
        // Lose Q while VPWR is off
        cycle(1'b1);
        vpwr_level = 1'b0;
        show("vpwr_off");
        vpwr_level = 1'b1;
        show("vpwr_back");
        cycle(1'b0);
        show("vpwr_recovered");

        // Keep a saved 1 through VPWR off, and restore it
        cycle(1'b1);
        pulse_save;
        cycle(1'b0);
        vpwr_level = 1'b0;
        show("sleep_1");
        vpwr_level = 1'b1;
        show("wake_1");
        pulse_restore;
        show("wake_restored_1");

        // Keep a saved 0 through VPWR off, and restore it
        cycle(1'b0);
        pulse_save;
        cycle(1'b1);
        vpwr_level = 1'b0;
        show("sleep_0");
        vpwr_level = 1'b1;
        show("wake_0");
        pulse_restore;
        show("wake_restored_0");

        // Lose the balloon while VDDC is off, so that a restore gives X
        cycle(1'b1);
        pulse_save;
        vddc_level = 1'b0;
        show("vddc_off");
        vddc_level = 1'b1;
        cycle(1'b0);
        show("vddc_back_0");
        pulse_restore;
        show("vddc_restored");

        // Lose Q and the balloon while VGND is high
        cycle(1'b1);
        pulse_save;
        vgnd_level = 1'b1;
        show("vgnd_high");
        vgnd_level = 1'b0;
        cycle(1'b0);
        show("vgnd_back_0");
        pulse_restore;
        show("vgnd_restored");
`endif
        $finish;
    end
endmodule

`default_nettype wire

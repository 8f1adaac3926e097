// Header switch bench, for Icarus: HEADER names the cell, and USE_POWER_PINS adds the supplies

`timescale 1ns / 1ps
`default_nettype none

module header_bench;
    reg sleep = 1'b0;
    wire ack;
    realtime start;
`ifdef USE_POWER_PINS
    reg vddc_level = 1'b1;
    reg vgnd_level = 1'b0;
    wire vddc = vddc_level;
    wire vgnd = vgnd_level;
    wire vpwr;

    `HEADER dut (
        .SLEEP_ACK(ack), .SLEEP(sleep),
        .VDDC(vddc), .VGND(vgnd), .VNB(vgnd), .VPB(vddc), .VPWR(vpwr)
    );
`else
    `HEADER dut (.SLEEP_ACK(ack), .SLEEP(sleep));
`endif

    // Time each SLEEP_ACK edge from its SLEEP edge
    always @(ack)
        if ($realtime > 1.0 && $realtime < 30.0)
            $display("DELAY %s %0.3f", ack === 1'b1 ? "rise" : "fall", $realtime - start);

    // Print the outputs after they settle
    task show(input [8*16-1:0] label);
        begin
            #5;
`ifdef USE_POWER_PINS
            $display("STATE %0s VPWR=%b SLEEP_ACK=%b", label, vpwr, ack);
`else
            $display("STATE %0s SLEEP_ACK=%b", label, ack);
`endif
        end
    endtask

    initial begin
        // Make one rise and one fall of SLEEP
        #10;
        start = $realtime;
        sleep = 1'b1;
        #10;
        start = $realtime;
        sleep = 1'b0;
        #10;

        // Step through SLEEP levels
        show("awake");
        sleep = 1'b1;
        show("asleep");
        sleep = 1'bx;
        show("sleep_x");
`ifdef USE_POWER_PINS
        sleep = 1'bz;
        show("sleep_z");

        // Step through the supply states
        sleep = 1'b0;
        vddc_level = 1'b0;
        show("awake_vddc_off");
        sleep = 1'b1;
        show("asleep_vddc_off");
        sleep = 1'b0;
        vddc_level = 1'bx;
        show("vddc_x");
        vddc_level = 1'b1;
        vgnd_level = 1'b1;
        show("vgnd_high");
        vgnd_level = 1'b0;
        show("awake_again");
`endif
        $finish;
    end
endmodule

`default_nettype wire

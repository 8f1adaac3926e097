// Power-aware bench of the switched and always-on inverters

`timescale 1ns / 1ps
`default_nettype none

module power_bench;
    reg a = 1'b0;
    reg vpwr_level = 1'b1;
    reg vddc_level = 1'b1;
    reg vgnd_level = 1'b0;
    wire vpwr = vpwr_level;
    wire vddc = vddc_level;
    wire vgnd = vgnd_level;
    wire switched_y;
    wire always_on_y;

    uvhold_sc__inv_1 switched (
        .Y(switched_y), .A(a),
        .VDDC(vddc), .VGND(vgnd), .VNB(vgnd), .VPB(vddc), .VPWR(vpwr)
    );
    uvhold_sc__lector_inv_1 always_on (
        .Y(always_on_y), .A(a),
        .VDDC(vddc), .VGND(vgnd), .VNB(vgnd), .VPB(vddc), .VPWR(vpwr)
    );

    // Print both outputs after they settle
    task show(input [8*16-1:0] label);
        begin
            #5;
            $display("STATE %0s inv_1=%b lector_inv_1=%b", label, switched_y, always_on_y);
        end
    endtask

    // Step through the supply states
    initial begin
        show("on_a0");
        a = 1'b1;
        show("on_a1");
        vpwr_level = 1'b0;
        show("vpwr_off_a1");
        a = 1'b0;
        show("vpwr_off_a0");
        vddc_level = 1'b0;
        show("both_off");
        vpwr_level = 1'b1;
        show("vddc_off");
        vddc_level = 1'b1;
        vgnd_level = 1'b1;
        show("vgnd_high");
        vgnd_level = 1'b0;
        show("on_again");
        $finish;
    end
endmodule

`default_nettype wire

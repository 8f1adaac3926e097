// Path delay bench of the inverters, for Icarus with -gspecify

`timescale 1ns / 1ps
`default_nettype none

module delay_bench;
    reg a = 1'b1;
    wire switched_y;
    wire always_on_y;
    realtime start;

    uvhold_sc__inv_1 switched (.Y(switched_y), .A(a));
    uvhold_sc__lector_inv_1 always_on (.Y(always_on_y), .A(a));

    // Time each output edge from the input edge
    always @(switched_y)
        if ($realtime > 1.0)
            $display("DELAY uvhold_sc__inv_1 %s %0.3f", switched_y ? "rise" : "fall", $realtime - start);
    always @(always_on_y)
        if ($realtime > 1.0)
            $display("DELAY uvhold_sc__lector_inv_1 %s %0.3f", always_on_y ? "rise" : "fall", $realtime - start);

    // Make one fall and one rise of A
    initial begin
        #10;
        start = $realtime;
        a = 1'b0;
        #10;
        start = $realtime;
        a = 1'b1;
        #10;
        $finish;
    end
endmodule

`default_nettype wire

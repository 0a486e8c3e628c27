// Clock generator RTL in place of the model's stand-in

`timescale 1ns / 1ps

module clock_standin (
    input  wire clk,
    output wire p1,
    output wire p1b,
    output wire p1e,
    output wire p2,
    output wire p2b
);
    string sdf;

    clkgen cells (.clk(clk), .p1(p1), .p1b(p1b), .p1e(p1e), .p2(p2), .p2b(p2b));

    // annotate the routed block's delays
    initial begin
        if (!$value$plusargs("sdf=%s", sdf))
            $fatal(1, "logic bench: no +sdf=FILE on the command line");
        $sdf_annotate(sdf, cells);
    end
endmodule

// Clock generator stand-in
`timescale 1ns / 1ps

module clock_standin (
    input  wire clk,
    output reg  p1,
    output reg  p1b,
    output reg  p1e,
    output reg  p2,
    output reg  p2b
);
    import model_params::value;

    real p1e_fall, p1_fall, p2_rise, p2_fall, p1e_rise, p1_rise;

    initial begin
        p1e_fall = value("clock_p1e_fall_s") * 1e9;
        p1_fall  = value("clock_p1_fall_s") * 1e9;
        p2_rise  = value("clock_p2_rise_s") * 1e9;
        p2_fall  = value("clock_p2_fall_s") * 1e9;
        p1e_rise = value("clock_p1e_rise_s") * 1e9;
        p1_rise  = value("clock_p1_rise_s") * 1e9;
        if (!(p1e_fall < p1_fall && p1_fall < p2_rise && p2_fall < p1e_rise && p2_fall < p1_rise))
            $fatal(1, "model: the clock delays overlap the phases");
        p1 = 1'b0;
        p1b = 1'b1;
        p1e = 1'b0;
        p2 = 1'b1;
        p2b = 1'b0;
    end

    // hold edge: clk low, each phase delayed from the pin as measured
    always @(negedge clk) begin
        p1e <= #(p1e_fall) 1'b0;
        p1  <= #(p1_fall) 1'b0;
        p1b <= #(p1_fall) 1'b1;
        p2  <= #(p2_rise) 1'b1;
        p2b <= #(p2_rise) 1'b0;
    end

    // track edge
    always @(posedge clk) begin
        p2  <= #(p2_fall) 1'b0;
        p2b <= #(p2_fall) 1'b1;
        p1e <= #(p1e_rise) 1'b1;
        p1  <= #(p1_rise) 1'b1;
        p1b <= #(p1_rise) 1'b0;
    end
endmodule

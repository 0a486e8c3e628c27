// Input switch
`timescale 1ns / 1ps

module input_switch #(
    parameter integer POLARITY = 1
) (
    input  wire [63:0] vin,
    output reg  [63:0] vout,
    output reg  [63:0] ron
);
    import model_params::value;

    real vin_cm, ron_0, ron_1, ron_2, ron_3;
    real excursion;

    initial begin
        vin_cm = value("vin_cm_v");
        ron_0  = value("ron_0");
        ron_1  = value("ron_1");
        ron_2  = value("ron_2");
        ron_3  = value("ron_3");
    end

    // Ron = ron_0 + ron_1 x + ron_2 x^2 + ron_3 x^3, x = POLARITY (vin - vin_cm_v).
    // x is the side's excursion with its polarity (+1 for vinp, -1 for vinn), so
    // a differential level puts both sides at the same x. The source voltage is
    // passed on after the resistance, so the capacitor sees both change together.
    always @(vin) begin
        excursion = POLARITY * ($bitstoreal(vin) - vin_cm);
        ron = $realtobits(ron_0 + excursion * (ron_1 + excursion * (ron_2 + excursion * ron_3)));
        vout = vin;
    end
endmodule

// Common-mode feedback
`timescale 1ns / 1ps

module cmfb (
    input  wire [63:0] vod,
    output reg  [63:0] outp,
    output reg  [63:0] outn
);
    import model_params::value;

    real vcmo;

    initial begin
        vcmo = value("vcmo_v");
        outp = $realtobits(vcmo);
        outn = $realtobits(vcmo);
    end

    // output common mode held at vcmo_v in track and in hold
    always @(vod) begin
        outp = $realtobits(vcmo + 0.5 * $bitstoreal(vod));
        outn = $realtobits(vcmo - 0.5 * $bitstoreal(vod));
    end
endmodule

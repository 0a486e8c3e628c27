// clear-hold real-number model

`timescale 1ns / 1ps

module clear_hold_model (
    input  wire        p1,
    input  wire        p1e,
    input  wire        p2,
    input  wire [63:0] vinp,
    input  wire [63:0] vinn,
    output wire [63:0] outp,
    output wire [63:0] outn
);
    wire [63:0] ap, an, ronp, ronn, vsp, vsn, vod;

    // input switches
    input_switch #(.POLARITY(1)) switch_p (.vin(vinp), .vout(ap), .ron(ronp));
    input_switch #(.POLARITY(-1)) switch_n (.vin(vinn), .vout(an), .ron(ronn));

    // sampling capacitors
    sampling_cap #(.SIDE(0)) cap_p (.p1(p1), .p1e(p1e), .vin(ap), .ron(ronp), .vsample(vsp));
    sampling_cap #(.SIDE(1)) cap_n (.p1(p1), .p1e(p1e), .vin(an), .ron(ronn), .vsample(vsn));

    // hold loop and output common mode
    hold_ota ota (.p1(p1), .p2(p2), .vsp(vsp), .vsn(vsn), .vod(vod));
    cmfb common_mode (.vod(vod), .outp(outp), .outn(outn));
endmodule

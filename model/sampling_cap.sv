// Sampling capacitor
`timescale 1ns / 1ps

module sampling_cap #(
    parameter integer SIDE = 0
) (
    input  wire        p1,
    input  wire        p1e,
    input  wire [63:0] vin,
    input  wire [63:0] ron,
    output reg  [63:0] vsample
);
    import model_params::value;

    wire track = p1 & p1e;

    real source_ohm, cs, noise_v;
    real v, u_last, t_last, slope;
    integer seed;

    initial begin
        source_ohm = value("source_ohm");
        cs         = value("cs_f");
        noise_v    = value("ktc_noise_v");
        seed       = 2 * $rtoi(value("noise_seed")) + SIDE;
        v = 0.0;
        u_last = 0.0;
        t_last = 0.0;
        slope = 0.0;
        vsample = $realtobits(0.0);
    end

    // dv/dt = (vin - v) / tau, tau = (source_ohm + Ron) cs_f: the exact step for
    // an input ramp from u_last to u
    task automatic advance(input real u, input real t);
        real h, tau, decay;
        h = (t - t_last) * 1e-9;
        if (h > 0.0) begin
            tau = (source_ohm + $bitstoreal(ron)) * cs;
            slope = (u - u_last) / h;
            decay = $exp(-h / tau);
            v = u - slope * tau + (v - u_last + slope * tau) * decay;
        end
        u_last = u;
        t_last = t;
    endtask

    // follow the source in track
    always @(vin) begin
        if (track)
            advance($bitstoreal(vin), $realtime);
        else begin
            u_last = $bitstoreal(vin);
            t_last = $realtime;
        end
    end

    // freeze the charge with its kT/C when either switch opens (p1e falls first);
    // the input is extrapolated along its last slope to the edge
    always @(negedge track) begin
        advance(u_last + slope * ($realtime - t_last) * 1e-9, $realtime);
        vsample = $realtobits(v + noise_v * $dist_normal(seed, 0, 1000000) * 1e-6);
    end
endmodule

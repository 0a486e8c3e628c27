// OTA in the hold loop
`timescale 1ns / 1ps

module hold_ota (
    input  wire        p1,
    input  wire        p2,
    input  wire [63:0] vsp,
    input  wire [63:0] vsn,
    output reg  [63:0] vod
);
    import model_params::value;

    real offset, a1, a3, a5, tau, slew, noise_v, step;
    real y, y_start, y_final, t_start;
    integer seed;

    initial begin
        offset  = value("hold_offset_v");
        a1      = value("hold_a1");
        a3      = value("hold_a3");
        a5      = value("hold_a5");
        tau     = value("tau_s");
        slew    = value("slew_v_per_s");
        noise_v = value("ota_noise_v");
        step    = value("output_step_s") * 1e9;
        seed    = 2 * $rtoi(value("noise_seed")) + 7;
        y = 0.0;
        vod = $realtobits(0.0);

        // update the output in hold; no loop of zero delays after a $fatal
        if (!(tau > 0.0 && slew > 0.0 && step > 0.0))
            $fatal(1, "model: tau_s, slew_v_per_s and output_step_s must be positive");
        else forever begin
            #(step);
            if (p2) begin
                y = level_at($realtime);
                vod = $realtobits(y);
            end
        end
    end

    // final value, by Newton: y = vs + hold_offset_v + hold_a1 y + hold_a3 y^3 + hold_a5 y^5
    function automatic real settle_to(input real vs);
        real target, f, slope_f;
        integer i;
        target = vs + offset;
        settle_to = target;
        for (i = 0; i < 50; i = i + 1) begin
            f = settle_to - a1 * settle_to - a3 * settle_to ** 3 - a5 * settle_to ** 5 - target;
            slope_f = 1.0 - a1 - 3.0 * a3 * settle_to ** 2 - 5.0 * a5 * settle_to ** 4;
            settle_to = settle_to - f / slope_f;
        end
        if (!(f * f < 1e-24))
            $fatal(1, "model: the static transfer has no final value for %g V", vs);
    endfunction

    // dy/dt = clamp((y_final - y) / tau, -slew, slew), solved from the hold edge:
    // slewing, then a first-order tail
    function automatic real level_at(input real t);
        real elapsed, error, linear, direction, t_slew;
        elapsed = (t - t_start) * 1e-9;
        error = y_final - y_start;
        linear = slew * tau;
        direction = error < 0.0 ? -1.0 : 1.0;
        if (error * direction > linear) begin
            t_slew = (error * direction - linear) / slew;
            if (elapsed < t_slew)
                level_at = y_start + direction * slew * elapsed;
            else
                level_at = y_final - direction * linear * $exp(-(elapsed - t_slew) / tau);
        end else
            level_at = y_final - error * $exp(-elapsed / tau);
    endfunction

    // start the hold from where the output is, the OTA's noise on the final value
    always @(posedge p2) begin
        y_start = y;
        t_start = $realtime;
        y_final = settle_to($bitstoreal(vsp) - $bitstoreal(vsn))
                  + noise_v * $dist_normal(seed, 0, 1000000) * 1e-6;
    end

    // end the hold where the output is
    always @(negedge p2) begin
        y = level_at($realtime);
        vod = $realtobits(y);
    end

    // short the outputs in track
    always @(posedge p1) begin
        y = 0.0;
        vod = $realtobits(y);
    end
endmodule

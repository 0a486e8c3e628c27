// Clock generator testbench

`timescale 1ns / 1ps

module clkgen_tb;
    localparam real PERIOD = 200.0;
    localparam real TRACK = 100.0;
    localparam real READ_AT = 190.5;
    localparam real GAP_MIN = 1.0;
    localparam real GAP_MAX = 3.0;
    localparam real LEAD_MIN = 0.5;
    localparam real LEAD_MAX = 1.5;
    localparam real TRACK_GAP_MIN = 0.5;
    localparam real DELAY_MAX = 8.0;
    localparam real FULL_SCALE = 1.2;
    localparam integer BITS = 10;
    localparam integer PERIODS = 40;
    localparam integer WARM = 3;

    reg clk;
    wire p1, p1b, p1e, p2, p2b;
    reg [63:0] vinp, vinn;
    wire [63:0] outp, outn;

    clkgen clock (.clk(clk), .p1(p1), .p1b(p1b), .p1e(p1e), .p2(p2), .p2b(p2b));
    clear_hold_model dut (.p1(p1), .p1e(p1e), .p2(p2), .vinp(vinp), .vinn(vinn),
                          .outp(outp), .outn(outn));

    string sdf;
    integer failures, checked, k;
    real lsb, vin_cm, level, sampled, held;
    real t_clk_fall, t_p1_fall, t_p1e_fall, t_p2_rise, t_p2_fall;
    real lead_min, gap_min, track_gap_min, delay_max;

    // annotate the routed block's delays
    initial begin
        if (!$value$plusargs("sdf=%s", sdf))
            $fatal(1, "logic bench: no +sdf=FILE on the command line");
        $sdf_annotate(sdf, clock);
    end

    // count a failed check
    task automatic fail(input string what, input real value);
        begin
            failures = failures + 1;
            $display("logic bench: FAIL %s (%.4f) at %.3f ns", what, value, $realtime);
        end
    endtask

    // input level of period k, spread over the full scale
    function automatic real input_level(input integer n);
        return FULL_SCALE / 2.0 * (((n * 37) % 41) / 20.0 - 1.0);
    endfunction

    initial begin
        failures = 0;
        checked = 0;
        lsb = FULL_SCALE / (1 << BITS);
        vin_cm = model_params::value("vin_cm_v");
        clk = 1'b1;
        vinp = $realtobits(vin_cm);
        vinn = $realtobits(vin_cm);
        t_clk_fall = -1.0;
        t_p1_fall = -1.0;
        t_p1e_fall = -1.0;
        t_p2_rise = -1.0;
        t_p2_fall = -1.0;
        lead_min = PERIOD;
        gap_min = PERIOD;
        track_gap_min = PERIOD;
        delay_max = 0.0;
    end

    // clock at the pin, high = track
    initial begin
        for (k = 0; k < PERIODS; k = k + 1) begin
            #(TRACK) clk = 1'b0;
            #(PERIOD - TRACK) clk = 1'b1;
        end
        #(TRACK);
        $display("logic bench: %0d periods, %0d checks", PERIODS, checked);
        $display("lead_min_ns = %.4f", lead_min);
        $display("gap_min_ns = %.4f", gap_min);
        $display("track_gap_min_ns = %.4f", track_gap_min);
        $display("delay_max_ns = %.4f", delay_max);
        $display("failures = %0d", failures);
        $finish;
    end

    // new input level in the middle of each hold
    always @(negedge clk) begin
        #(50.0);
        level = input_level($rtoi($realtime / PERIOD));
        vinp = $realtobits(vin_cm + level / 2.0);
        vinn = $realtobits(vin_cm - level / 2.0);
    end

    // edge times
    always @(negedge clk) t_clk_fall = $realtime;
    always @(negedge p1) t_p1_fall = $realtime;
    always @(posedge p2) t_p2_rise = $realtime;
    always @(negedge p2) t_p2_fall = $realtime;

    // sampled input at the early phase's fall
    always @(negedge p1e) begin
        t_p1e_fall = $realtime;
        sampled = $bitstoreal(vinp) - $bitstoreal(vinn);
    end

    // check the phases never overlap
    always @(p1 or p1e or p2) begin
        if (p2 === 1'b1 && (p1 !== 1'b0 || p1e !== 1'b0))
            fail("p2 high while a track phase is not low", 0.0);
    end

    // check the lead of p1e over p1
    always @(negedge p1) begin
        if ($realtime > WARM * PERIOD) begin
            checked = checked + 1;
            if ($realtime - t_p1e_fall < lead_min) lead_min = $realtime - t_p1e_fall;
            if (t_p1e_fall < 0.0 || $realtime - t_p1e_fall < LEAD_MIN || $realtime - t_p1e_fall > LEAD_MAX)
                fail("lead of p1e over p1, ns", $realtime - t_p1e_fall);
        end
    end

    // check the hold-edge gap and the clk-to-p2 delay
    always @(posedge p2) begin
        if ($realtime > WARM * PERIOD) begin
            checked = checked + 2;
            if ($realtime - t_p1_fall < gap_min) gap_min = $realtime - t_p1_fall;
            if ($realtime - t_clk_fall > delay_max) delay_max = $realtime - t_clk_fall;
            if ($realtime - t_p1_fall < GAP_MIN || $realtime - t_p1_fall > GAP_MAX)
                fail("gap from p1 falling to p2 rising, ns", $realtime - t_p1_fall);
            if ($realtime - t_clk_fall > DELAY_MAX)
                fail("delay from clk falling to p2 rising, ns", $realtime - t_clk_fall);
        end
    end

    // check the track-edge gap
    always @(posedge p1e) begin
        if ($realtime > WARM * PERIOD) begin
            checked = checked + 1;
            if ($realtime - t_p2_fall < track_gap_min) track_gap_min = $realtime - t_p2_fall;
            if ($realtime - t_p2_fall < TRACK_GAP_MIN)
                fail("gap from p2 falling to p1e rising, ns", $realtime - t_p2_fall);
        end
    end

    // check the held sample and the complements
    always @(negedge clk) begin
        #(READ_AT - TRACK);
        if ($realtime > WARM * PERIOD) begin
            checked = checked + 3;
            held = $bitstoreal(outp) - $bitstoreal(outn);
            if (!(held - sampled <= lsb && sampled - held <= lsb))
                fail("held minus sampled input, mV", 1e3 * (held - sampled));
            if (p1b !== ~p1)
                fail("p1b is not the complement of p1", 0.0);
            if (p2b !== ~p2)
                fail("p2b is not the complement of p2", 0.0);
        end
    end
endmodule

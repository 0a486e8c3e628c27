// Clock generator power-up test

`timescale 1ns / 1ps

module clkgen_reset_tb;
    localparam real PERIOD = 200.0;
    localparam real TRACK = 100.0;
    localparam real UNDRIVEN = 300.0;
    localparam integer PERIODS = 5;

    reg clk;
    wire p1, p1b, p1e, p2, p2b;
    reg [63:0] vinp, vinn;
    wire [63:0] outp, outn;

    clkgen clock (.clk(clk), .p1(p1), .p1b(p1b), .p1e(p1e), .p2(p2), .p2b(p2b));
    clear_hold_model dut (.p1(p1), .p1e(p1e), .p2(p2), .vinp(vinp), .vinn(vinn),
                          .outp(outp), .outn(outn));

    string sdf;
    integer unknown, k, n;
    reg [6:0] seen;
    real vin_cm;

    // annotate the routed block's delays
    initial begin
        if (!$value$plusargs("sdf=%s", sdf))
            $fatal(1, "reset test: no +sdf=FILE on the command line");
        $sdf_annotate(sdf, clock);
    end

    // mark each unknown phase or output
    task automatic look;
        real vp, vn;
        begin
            vp = $bitstoreal(outp);
            vn = $bitstoreal(outn);
            if (^p1 === 1'bx) seen[0] = 1'b1;
            if (^p1b === 1'bx) seen[1] = 1'b1;
            if (^p1e === 1'bx) seen[2] = 1'b1;
            if (^p2 === 1'bx) seen[3] = 1'b1;
            if (^p2b === 1'bx) seen[4] = 1'b1;
            if (^outp === 1'bx || vp != vp) seen[5] = 1'b1;
            if (^outn === 1'bx || vn != vn) seen[6] = 1'b1;
        end
    endtask

    initial begin
        vin_cm = model_params::value("vin_cm_v");
        vinp = $realtobits(vin_cm);
        vinn = $realtobits(vin_cm);
        unknown = 0;
        seen = 7'b0;

        // power-up: the pin floats, then the clock starts low (hold)
        clk = 1'bz;
        #(UNDRIVEN) clk = 1'b0;
        for (k = 0; k < PERIODS; k = k + 1) begin
            #(PERIOD - TRACK) clk = 1'b1;
            #(TRACK) clk = 1'b0;
        end

        // every output known from here on, at each edge and between
        for (k = 0; k < 4 * PERIODS; k = k + 1) begin
            if (k % 4 == 0) clk = 1'b1;
            if (k % 4 == 2) clk = 1'b0;
            #(PERIOD / 8.0) look;
            #(PERIOD / 8.0) look;
        end
        for (n = 0; n < 7; n = n + 1)
            unknown = unknown + seen[n];
        $display("reset test: %0d periods after power-up; unknown p1 p1b p1e p2 p2b outp outn: %b",
                 PERIODS, {seen[0], seen[1], seen[2], seen[3], seen[4], seen[5], seen[6]});
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule

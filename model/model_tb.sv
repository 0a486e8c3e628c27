// Model bench: coherent record of the held output
`timescale 1ns / 1ps

module model_tb;
    import model_params::value;

    reg clk;
    wire p1, p1b, p1e, p2, p2b;
    reg [63:0] vinp, vinn;
    wire [63:0] outp, outn;

    string record;
    integer points, tone_bin, warm, fd, k;
    real amplitude, period, clock_rise, clock_fall, read_at, input_step;
    real vin_cm, frequency, tone, held;

    clock_standin clock (.clk(clk), .p1(p1), .p1b(p1b), .p1e(p1e), .p2(p2), .p2b(p2b));
    clear_hold_model dut (.p1(p1), .p1e(p1e), .p2(p2), .vinp(vinp), .vinn(vinn),
                          .outp(outp), .outn(outn));

    // read a bench setting: +NAME=VALUE
    function automatic real setting(input string name);
        string pattern;
        real number;
        pattern = {name, "=%f"};
        if (!$value$plusargs(pattern, number))
            $fatal(1, "model bench: no +%s= on the command line", name);
        return number;
    endfunction

    // Loops start only once every setting is read and positive: a $fatal at
    // time 0 ends the run at the end of that time step, which a loop of zero
    // delays would never reach.
    initial begin
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "model bench: no +record= on the command line");
        points     = $rtoi(setting("points"));
        tone_bin   = $rtoi(setting("bin"));
        warm       = $rtoi(setting("warm"));
        amplitude  = setting("amplitude_v");
        period     = setting("period_s") * 1e9;
        clock_rise = setting("clock_rise_s") * 1e9;
        clock_fall = setting("clock_fall_s") * 1e9;
        read_at    = setting("read_s") * 1e9;
        input_step = setting("input_step_s") * 1e9;
        vin_cm     = value("vin_cm_v");
        frequency  = tone_bin / (points * period);
        clk = 1'b0;
        vinp = $realtobits(vin_cm);
        vinn = $realtobits(vin_cm);
        if (!(points > 0 && input_step > 0.0 && 0.0 < clock_rise && clock_rise < clock_fall
              && clock_fall < period && 0.0 < read_at && read_at < period))
            $fatal(1, "model bench: the record or clock settings are out of order");
        else
            fork
                // bench clock, edges at the pin
                forever begin
                    #(clock_rise) clk = 1'b1;
                    #(clock_fall - clock_rise) clk = 1'b0;
                    #(period - clock_fall);
                end

                // differential tone
                forever begin
                    tone = amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime);
                    vinp = $realtobits(vin_cm + tone);
                    vinn = $realtobits(vin_cm - tone);
                    #(input_step);
                end

                // the record; read 1 ps after the instant, once the model has updated
                begin
                    fd = $fopen(record, "w");
                    if (fd == 0)
                        $fatal(1, "model bench: cannot write %s", record);
                    for (k = 0; k < points; k = k + 1) begin
                        #((warm + k) * period + read_at + 0.001 - $realtime);
                        held = $bitstoreal(outp) - $bitstoreal(outn);
                        $fwrite(fd, "%.15e\n", held);
                    end
                    $fclose(fd);
                    $finish;
                end
            join
    end
endmodule

//------------------------------------------------------------------------------
// echtr_edges_tb.sv    Enable and mode edges of the ECHTR model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr_edges_tb;

    localparam real PI      = 3.14159265358979323846;
    localparam real STEP    = 10e-12;
    localparam int  STEP_PS = 10;

    real    rfin;
    logic   en;
    logic   lowgain;
    real    mix_diff;

    real    amplitude;
    real    tone;
    real    en_rise;
    real    lowgain_rise;
    real    lowgain_fall;
    real    en_fall;
    real    stop;
    real    seconds;
    int     every;
    string  path;
    integer file;

    echtr dut (
        .rfin     (rfin),
        .en       (en),
        .lowgain  (lowgain),
        .mix_diff (mix_diff)
    );

    function automatic real setting(input string name, input real fallback);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            value = fallback;
        end
        return value;
    endfunction

    initial begin
        // settings
        if (!$value$plusargs("samples=%s", path)) begin
            $fatal(1, "echtr_edges_tb: +samples=FILE is required");
        end
        amplitude    = setting("amplitude", 0.01);
        tone         = setting("tone", 2.44e9);
        en_rise      = setting("en_rise", 0.1e-6);
        lowgain_rise = setting("lowgain_rise", 1.1e-6);
        lowgain_fall = setting("lowgain_fall", 1.4e-6);
        en_fall      = setting("en_fall", 2.4e-6);
        stop         = setting("stop", 2.7e-6);
        if (!$value$plusargs("every=%d", every)) begin
            every = 2;
        end
        if (!(0.0 < en_rise && en_rise < lowgain_rise && lowgain_rise < lowgain_fall
              && lowgain_fall < en_fall && en_fall < stop)) begin
            $fatal(1, "echtr_edges_tb: the edges must follow in the order en_rise, lowgain_rise, lowgain_fall, en_fall, stop");
        end
        if (every < 1) begin
            $fatal(1, "echtr_edges_tb: +every must be at least 1");
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "echtr_edges_tb: cannot write %s", path);
        end

        // EN and LOWGAIN start low, then each edge lands on the grid
        en = 1'b0;
        lowgain = 1'b0;
        $fwrite(file, "time mix_diff\n");
        for (int index = 0; index * STEP < stop; index++) begin
            seconds = index * STEP;
            en = (seconds >= en_rise && seconds < en_fall) ? 1'b1 : 1'b0;
            lowgain = (seconds >= lowgain_rise && seconds < lowgain_fall) ? 1'b1 : 1'b0;
            rfin = amplitude * $sin(2.0 * PI * tone * seconds);
            #(STEP_PS / 2);
            if (index % every == 0) begin
                $fwrite(file, "%.12e %.15e\n", seconds, mix_diff);
            end
            #(STEP_PS / 2);
        end
        $fclose(file);
        $finish;
    end

endmodule

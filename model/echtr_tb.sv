//------------------------------------------------------------------------------
// echtr_tb.sv    Tone testbench of the ECHTR model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr_tb;

    localparam real PI      = 3.14159265358979323846;
    localparam real STEP    = 10e-12;
    localparam int  STEP_PS = 10;
    localparam int  RECORD  = 20000;

    real    rfin;
    logic   en;
    logic   lowgain;
    real    mix_diff;

    real    amplitude;
    real    tone1;
    real    tone2;
    real    start;
    int     en_level;
    int     lowgain_level;
    int     lead;
    string  path;
    integer file;

    echtr dut (
        .rfin     (rfin),
        .en       (en),
        .lowgain  (lowgain),
        .mix_diff (mix_diff)
    );

    function automatic real tones(input int index);
        real seconds = index * STEP;
        real value = $sin(2.0 * PI * tone1 * seconds);
        if (tone2 > 0.0) begin
            value = value + $sin(2.0 * PI * tone2 * seconds);
        end
        return amplitude * value;
    endfunction

    initial begin
        // settings
        if (!$value$plusargs("samples=%s", path)) begin
            $fatal(1, "echtr_tb: +samples=FILE is required");
        end
        if (!$value$plusargs("amplitude=%f", amplitude)) begin
            amplitude = 0.01;
        end
        if (!$value$plusargs("tone1=%f", tone1)) begin
            tone1 = 2.440e9;
        end
        if (!$value$plusargs("tone2=%f", tone2)) begin
            tone2 = 2.445e9;
        end
        if (!$value$plusargs("en=%d", en_level)) begin
            en_level = 1;
        end
        if (!$value$plusargs("lowgain=%d", lowgain_level)) begin
            lowgain_level = 0;
        end
        if (!$value$plusargs("start=%f", start)) begin
            start = 0.0;
        end
        if (!(tone1 > 0.0) || tone2 < 0.0 || tone1 >= 0.5 / STEP || tone2 >= 0.5 / STEP) begin
            $fatal(1, "echtr_tb: tones %g and %g Hz must lie between 0 and %g Hz", tone1, tone2, 0.5 / STEP);
        end
        if (en_level < 0 || en_level > 1 || lowgain_level < 0 || lowgain_level > 1) begin
            $fatal(1, "echtr_tb: +en and +lowgain take 0 or 1");
        end
        if (start < 0.0) begin
            $fatal(1, "echtr_tb: +start must not be negative");
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "echtr_tb: cannot write %s", path);
        end

        // record of 200 ns on a 10 ps grid after the settling interval
        // Every tone and third-order product fits whole cycles into the
        // record, so the spectrum needs no window.
        en = en_level[0];
        lowgain = lowgain_level[0];
        lead = int'($ceil(start / STEP - 1e-6));
        $fwrite(file, "time mix_diff\n");
        for (int index = 0; index < lead + RECORD; index++) begin
            rfin = tones(index);
            #(STEP_PS / 2);
            if (index >= lead) begin
                $fwrite(file, "%.12e %.15e\n", index * STEP, mix_diff);
            end
            #(STEP_PS / 2);
        end
        $fclose(file);
        $finish;
    end

endmodule

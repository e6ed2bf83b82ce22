//------------------------------------------------------------------------------
// echtr_dc_tb.sv    DC at the ECHTR model's input
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr_dc_tb;

    localparam real PI      = 3.14159265358979323846;
    localparam real STEP    = 10e-12;
    localparam int  STEP_PS = 10;
    localparam int  SAMPLES = 25000;

    real    rfin;
    logic   en;
    logic   lowgain;
    real    mix_diff;

    real    offset;
    real    tone;
    real    step_at;
    int     lowgain_level;
    string  path;
    integer file;

    echtr dut (
        .rfin     (rfin),
        .en       (en),
        .lowgain  (lowgain),
        .mix_diff (mix_diff)
    );

    // An offset of +offset from time zero, or from +step_at on, with a tone
    // of +tone volts at 2.44 GHz on top. EN toggles every 10 ns while the
    // tone is off, to show that no edge disturbs a settled DC.
    initial begin
        if (!$value$plusargs("samples=%s", path)) begin
            $fatal(1, "echtr_dc_tb: +samples=FILE is required");
        end
        if (!$value$plusargs("offset=%f", offset)) begin
            offset = 0.3;
        end
        if (!$value$plusargs("tone=%f", tone)) begin
            tone = 0.0;
        end
        if (!$value$plusargs("step_at=%f", step_at)) begin
            step_at = 0.0;
        end
        if (!$value$plusargs("lowgain=%d", lowgain_level)) begin
            lowgain_level = 0;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "echtr_dc_tb: cannot write %s", path);
        end
        en = 1'b1;
        lowgain = lowgain_level[0];
        $fwrite(file, "time mix_diff\n");
        for (int index = 0; index < SAMPLES; index++) begin
            rfin = ((index * STEP >= step_at) ? offset : 0.0)
                   + tone * $sin(2.0 * PI * 2.44e9 * index * STEP);
            if (tone == 0.0 && index % 1000 == 0) begin
                en = ~en;
            end
            #(STEP_PS / 2);
            $fwrite(file, "%.12e %.15e\n", index * STEP, mix_diff);
            #(STEP_PS / 2);
        end
        $fclose(file);
        $finish;
    end

endmodule

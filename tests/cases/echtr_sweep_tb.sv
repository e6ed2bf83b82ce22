//------------------------------------------------------------------------------
// echtr_sweep_tb.sv    Tone level sweep of the ECHTR model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr_sweep_tb;

    localparam real PI      = 3.14159265358979323846;
    localparam real FREQ    = 2.44e9;
    localparam real STEP    = 10e-12;
    localparam int  STEP_PS = 10;
    localparam int  LEAD    = 1000;
    localparam int  RECORD  = 2500;
    localparam int  LEVELS  = 20;
    localparam real FIRST   = -38.0;
    localparam real SPACING = 3.0;

    real    rfin;
    logic   en;
    logic   lowgain;
    real    mix_diff;

    real    amplitude;
    int     en_level;
    int     lowgain_level;
    int     index;
    string  path;
    integer file;

    echtr dut (
        .rfin     (rfin),
        .en       (en),
        .lowgain  (lowgain),
        .mix_diff (mix_diff)
    );

    initial begin
        if (!$value$plusargs("samples=%s", path)) begin
            $fatal(1, "echtr_sweep_tb: +samples=FILE is required");
        end
        if (!$value$plusargs("en=%d", en_level)) begin
            en_level = 1;
        end
        if (!$value$plusargs("lowgain=%d", lowgain_level)) begin
            lowgain_level = 0;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "echtr_sweep_tb: cannot write %s", path);
        end
        en = en_level[0];
        lowgain = lowgain_level[0];
        $fwrite(file, "dbm time mix_diff\n");

        // each level from -38 to +19 dBm available, 25 ns recorded after 10 ns
        index = 0;
        for (int level = 0; level < LEVELS; level++) begin
            amplitude = $sqrt(0.1 * $pow(10.0, 0.1 * (FIRST + SPACING * level)));
            for (int sample = 0; sample < LEAD + RECORD; sample++) begin
                rfin = amplitude * $sin(2.0 * PI * FREQ * index * STEP);
                #(STEP_PS / 2);
                if (sample >= LEAD) begin
                    $fwrite(file, "%.1f %.12e %.15e\n", FIRST + SPACING * level, index * STEP, mix_diff);
                end
                #(STEP_PS / 2);
                index++;
            end
        end
        $fclose(file);
        $finish;
    end

endmodule

//------------------------------------------------------------------------------
// echtr_sweep_tb.sv    Large-signal sweep of the ECHTR model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr_sweep_tb;

    localparam real PI       = 3.14159265358979323846;
    localparam real FREQ     = 2.44e9;
    localparam real PEAK     = 2.0;
    localparam int  STEPS    = 4001;
    localparam int  DISABLED = 1000;

    real    rfin;
    logic   en;
    real    mix_diff;
    string  path;
    integer file;

    echtr dut (
        .rfin     (rfin),
        .en       (en),
        .mix_diff (mix_diff)
    );

    initial begin
        if (!$value$plusargs("samples=%s", path)) begin
            $fatal(1, "echtr_sweep_tb: +samples=FILE is required");
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "echtr_sweep_tb: cannot write %s", path);
        end
        $fwrite(file, "en rfin mix_diff\n");

        // ramp from -2 V to +2 V at the pin, enabled
        en = 1'b1;
        for (int index = 0; index < STEPS; index++) begin
            rfin = PEAK * (2.0 * index / (STEPS - 1) - 1.0);
            #5;
            $fwrite(file, "1 %.17e %.17e\n", rfin, mix_diff);
            #5;
        end

        // 2 V tone, disabled
        en = 1'b0;
        for (int index = 0; index < DISABLED; index++) begin
            rfin = PEAK * $sin(2.0 * PI * FREQ * index * 10e-12);
            #5;
            $fwrite(file, "0 %.17e %.17e\n", rfin, mix_diff);
            #5;
        end

        $fclose(file);
        $finish;
    end

endmodule

//------------------------------------------------------------------------------
// echtr_uneven_tb.sv    Uneven sample steps at the ECHTR model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr_uneven_tb;

    localparam real PI     = 3.14159265358979323846;
    localparam real STOP   = 250e-9;

    real    rfin;
    logic   en;
    logic   lowgain;
    real    mix_diff;

    real    tone;
    real    seconds;
    string  path;
    integer file;

    echtr dut (
        .rfin     (rfin),
        .en       (en),
        .lowgain  (lowgain),
        .mix_diff (mix_diff)
    );

    // steps of 6 and 14 ps in turn, a 1 mV tone, high-gain mode
    initial begin
        if (!$value$plusargs("samples=%s", path)) begin
            $fatal(1, "echtr_uneven_tb: +samples=FILE is required");
        end
        if (!$value$plusargs("tone=%f", tone)) begin
            tone = 2.44e9;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "echtr_uneven_tb: cannot write %s", path);
        end
        en = 1'b1;
        lowgain = 1'b0;
        $fwrite(file, "time mix_diff\n");
        for (int index = 0; $realtime * 1e-12 < STOP; index++) begin
            seconds = $realtime * 1e-12;
            rfin = 0.001 * $sin(2.0 * PI * tone * seconds);
            #1;
            $fwrite(file, "%.12e %.15e\n", seconds, mix_diff);
            if (index % 2 == 0) begin
                #5;
            end else begin
                #13;
            end
        end
        $fclose(file);
        $finish;
    end

endmodule

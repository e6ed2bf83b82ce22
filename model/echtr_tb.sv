//------------------------------------------------------------------------------
// echtr_tb.sv    Two-tone testbench of the ECHTR model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr_tb;

    localparam real PI           = 3.14159265358979323846;
    localparam real FREQ_LOW     = 2.440e9;
    localparam real FREQ_HIGH    = 2.445e9;
    localparam real STEP         = 10e-12;
    localparam int  STEP_PS      = 10;
    localparam int  RECORD       = 20000;
    localparam int  DISABLED     = 1000;

    real    rfin;
    logic   en;
    real    mix_diff;
    real    amplitude;
    string  path;
    integer file;

    echtr dut (
        .rfin     (rfin),
        .en       (en),
        .mix_diff (mix_diff)
    );

    function automatic real two_tones(input int index);
        real seconds = index * STEP;
        return amplitude * ($sin(2.0 * PI * FREQ_LOW * seconds) + $sin(2.0 * PI * FREQ_HIGH * seconds));
    endfunction

    initial begin
        // settings
        if (!$value$plusargs("samples=%s", path)) begin
            $fatal(1, "echtr_tb: +samples=FILE is required");
        end
        if (!$value$plusargs("amplitude=%f", amplitude)) begin
            amplitude = 0.01;
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "echtr_tb: cannot write %s", path);
        end

        // enabled record, 200 ns on a 10 ps grid
        // Every tone and third-order product fits whole cycles into the
        // record, so the spectrum needs no window.
        en = 1'b1;
        $fwrite(file, "time mix_diff\n");
        for (int index = 0; index < RECORD; index++) begin
            rfin = two_tones(index);
            #(STEP_PS / 2);
            $fwrite(file, "%.12e %.15e\n", index * STEP, mix_diff);
            #(STEP_PS / 2);
        end
        $fclose(file);

        // disabled stretch with the tones still driven
        en = 1'b0;
        for (int index = RECORD; index < RECORD + DISABLED; index++) begin
            rfin = two_tones(index);
            #(STEP_PS / 2);
            if (mix_diff != 0.0) begin
                $fatal(1, "echtr_tb: mix_diff is %g with en low at %0d ps", mix_diff, index * STEP_PS);
            end
            #(STEP_PS / 2);
        end

        $finish;
    end

endmodule

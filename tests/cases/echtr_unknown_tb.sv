//------------------------------------------------------------------------------
// echtr_unknown_tb.sv    Unknown EN and LOWGAIN at the ECHTR model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr_unknown_tb;

    localparam real PI      = 3.14159265358979323846;
    localparam real STEP    = 10e-12;
    localparam int  STEP_PS = 10;
    localparam int  SAMPLES = 6000;

    real    rfin;
    logic   en;
    logic   lowgain;
    real    mix_diff;

    string  name;
    string  path;
    integer file;
    real    seconds;

    echtr dut (
        .rfin     (rfin),
        .en       (en),
        .lowgain  (lowgain),
        .mix_diff (mix_diff)
    );

    // levels of EN and LOWGAIN over the run, by case
    function automatic logic [1:0] inputs(input string which, input real time_s);
        bit during = time_s >= 20e-9 && time_s < 30e-9;
        bit later = time_s >= 40e-9 && time_s < 45e-9;
        if (which == "en_x") begin
            return (during || later) ? 2'bx0 : 2'b10;
        end else if (which == "en_z") begin
            return during ? 2'bz0 : 2'b10;
        end else if (which == "lowgain_x_en_high") begin
            return during ? 2'b1x : 2'b10;
        end else if (which == "lowgain_z_en_high") begin
            return during ? 2'b1z : 2'b10;
        end else if (which == "lowgain_x_en_low") begin
            return during ? 2'b0x : 2'b00;
        end else if (which == "undriven") begin
            return 2'bxx;
        end
        return 2'b10;
    endfunction

    initial begin
        if (!$value$plusargs("samples=%s", path)) begin
            $fatal(1, "echtr_unknown_tb: +samples=FILE is required");
        end
        if (!$value$plusargs("case=%s", name)) begin
            $fatal(1, "echtr_unknown_tb: +case=NAME is required");
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $fatal(1, "echtr_unknown_tb: cannot write %s", path);
        end

        // The time-zero case leaves both inputs unknown for one delta cycle
        // of time zero before it drives them.
        if (name == "time_zero") begin
            #0;
            #0;
        end
        $fwrite(file, "time mix_diff\n");
        for (int index = 0; index < SAMPLES; index++) begin
            seconds = index * STEP;
            {en, lowgain} = inputs(name, seconds);
            rfin = 0.01 * $sin(2.0 * PI * 2.44e9 * seconds);
            #(STEP_PS / 2);
            $fwrite(file, "%.12e %.15e\n", seconds, mix_diff);
            #(STEP_PS / 2);
        end
        $fclose(file);
        $finish;
    end

endmodule

//------------------------------------------------------------------------------
// echtr.sv    ECHTR real-number model
//------------------------------------------------------------------------------

`timescale 1ps / 1fs

module echtr (
    input  real  rfin,
    input  logic en,
    output real  mix_diff
);

    // corner parameters CORNER, A1 and A3
    `include "echtr_corner.svh"

    // The limiter keeps the cubic's small-signal gain A1 and third-order
    // term A3, and saturates at VSAT instead of folding over.
    localparam real A3_MAGNITUDE = (A3 < 0.0) ? -A3 : A3;
    localparam real VSAT         = $sqrt(A1 * A1 * A1 / (3.0 * A3_MAGNITUDE));

    // parameter checks
    // Icarus 12 skips elaboration tasks, so the same checks run again at
    // time zero.
    if (!(A1 > 0.0)) begin : a1_check
        $fatal(1, "echtr: the corner's a1 must be positive");
    end
    if (!(A3 < 0.0)) begin : a3_check
        $fatal(1, "echtr: the corner's a3 must be negative");
    end

    initial begin
        if (!(A1 > 0.0)) begin
            $fatal(1, "echtr: corner %s has a1 = %g, which must be positive", CORNER, A1);
        end
        if (!(A3 < 0.0)) begin
            $fatal(1, "echtr: corner %s has a3 = %g, which must be negative", CORNER, A3);
        end
    end

    assign mix_diff = (en === 1'b1) ? VSAT * $tanh(A1 * rfin / VSAT) : 0.0;

endmodule

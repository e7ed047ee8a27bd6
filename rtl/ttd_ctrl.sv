// Coarse code latch of one delay channel, decoded into cell and slice controls
//
// A latch that is transparent while upd is high holds the 3-bit coarse code,
// and rst_n low clears it to 0 at any time. The code selects one of five
// states, codes 4 to 7 all giving state 4, and each state sets the path of
// cells 1 and 2, the enables of cells 2 and 3 and a thermometer of out_gm
// slices. Every output is active high, so all outputs at 0 V are state 0.
module ttd_ctrl (
    input  logic [2:0] coarse,
    input  logic       upd,
    input  logic       rst_n,
    output logic       thru1,
    output logic       split1,
    output logic       thru2,
    output logic       split2,
    output logic       en2,
    output logic       en3,
    output logic       gm1,
    output logic       gm2,
    output logic       gm3,
    output logic       gm4
);

    logic [2:0] code;
    logic [2:0] state;

    always_latch begin
        if (!rst_n)
            code <= 3'd0;
        else if (upd)
            code <= coarse;
    end

    assign state = code[2] ? 3'd4 : code;

    // cell paths
    assign thru1  = state >= 3'd2;
    assign split1 = state == 3'd1;
    assign thru2  = state == 3'd4;
    assign split2 = state == 3'd3;

    // cell enables
    assign en2 = state >= 3'd1;
    assign en3 = state >= 3'd3;

    // out_gm slices
    assign gm1 = state >= 3'd1;
    assign gm2 = state >= 3'd2;
    assign gm3 = state >= 3'd3;
    assign gm4 = state == 3'd4;

endmodule

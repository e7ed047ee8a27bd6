// Coarse code latch of one delay channel, decoded into hop enables
module ttd_ctrl (
    input  logic [1:0] coarse,
    input  logic       upd,
    input  logic       rst_n,
    output logic       h1,
    output logic       h1_n,
    output logic       h2,
    output logic       h2_n
);

    logic [1:0] code;

    always_latch begin
        if (!rst_n)
            code <= 2'd0;
        else if (upd)
            code <= coarse;
    end

    // code 3 takes the two-hop path of code 2
    assign h1   = |code;
    assign h2   = code[1];
    assign h1_n = ~h1;
    assign h2_n = ~h2;

endmodule

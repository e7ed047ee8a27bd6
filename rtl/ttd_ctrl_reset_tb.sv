`timescale 1ns / 1ps

module ttd_ctrl_reset_tb;

    logic [1:0] coarse = 2'bxx;
    logic       upd    = 1'bx;
    logic       rst_n  = 1'bx;
    logic       h1, h1_n, h2, h2_n;

    int unknowns = 0;

    ttd_ctrl dut (.*);

    task automatic count_unknowns(input string step);
        logic [3:0] outputs;
        #5;
        outputs = {h1, h1_n, h2, h2_n};
        for (int index = 0; index < 4; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknowns++;
        end
        if (outputs !== 4'b0101)
            $display("reset output at %t, %s: h1 %b h1_n %b h2 %b h2_n %b",
                     $realtime, step, h1, h1_n, h2, h2_n);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #5 rst_n = 1'b0;
        count_unknowns("reset, other inputs unknown");

        upd = 1'b0;
        count_unknowns("reset, latch closed");

        rst_n = 1'b1;
        count_unknowns("release, code unknown");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module ttd_ctrl_reset_tb;

    logic [2:0] coarse = 3'bxxx;
    logic       upd    = 1'bx;
    logic       rst_n  = 1'bx;
    logic       thru1, split1, thru2, split2, en2, en3, gm1, gm2, gm3, gm4;

    int unknowns = 0;

    ttd_ctrl dut (.*);

    task automatic count_unknowns(input string step);
        logic [9:0] outputs;
        #5;
        outputs = {thru1, split1, thru2, split2, en2, en3, gm1, gm2, gm3, gm4};
        for (int index = 0; index < $bits(outputs); index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                unknowns++;
        end
        if (outputs !== 10'b0)
            $display("reset output at %t, %s: thru1 split1 thru2 split2 en2 en3 gm1..gm4 %b",
                     $realtime, step, outputs);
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

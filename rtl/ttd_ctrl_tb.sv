`timescale 1ns / 1ps

module ttd_ctrl_tb;

    logic [1:0] coarse;
    logic       upd;
    logic       rst_n;
    logic       h1, h1_n, h2, h2_n;

    logic [1:0] held;
    int         checks = 0;
    int         failures = 0;

    ttd_ctrl dut (.*);

    task automatic check(input string step);
        logic want_h1, want_h2;
        #5;
        want_h1 = held != 2'd0;
        want_h2 = held[1];
        checks++;
        if ({h1, h1_n, h2, h2_n} !== {want_h1, ~want_h1, want_h2, ~want_h2}) begin
            failures++;
            $display("mismatch at %t, %s: code %0d, h1 %b h1_n %b h2 %b h2_n %b",
                     $realtime, step, held, h1, h1_n, h2, h2_n);
        end
    endtask

    task automatic load(input logic [1:0] code);
        upd = 1'b0;
        #5 coarse = code;
        #5 upd = 1'b1;
        held = code;
        check("load");
        upd = 1'b0;
        check("close");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up reset
        coarse = 2'd0;
        upd    = 1'b0;
        rst_n  = 1'b0;
        held   = 2'd0;
        check("reset");
        rst_n = 1'b1;
        check("release");

        for (int first = 0; first < 4; first++) begin
            for (int second = 0; second < 4; second++) begin
                load(first[1:0]);

                // opaque: every input code is ignored
                for (int other = 0; other < 4; other++) begin
                    coarse = other[1:0];
                    check("opaque");
                end

                // transparent: the output follows the input
                upd = 1'b1;
                for (int other = 0; other < 4; other++) begin
                    coarse = other[1:0];
                    held   = other[1:0];
                    check("transparent");
                end
                coarse = second[1:0];
                held   = second[1:0];
                check("transparent");
                upd = 1'b0;
                check("close");

                // reset while opaque, then release while opaque
                rst_n = 1'b0;
                held  = 2'd0;
                check("reset, opaque");
                coarse = first[1:0];
                check("reset, opaque, new code");
                rst_n = 1'b1;
                check("release, opaque");

                // reset while transparent, then release while transparent
                load(first[1:0]);
                coarse = second[1:0];
                upd    = 1'b1;
                held   = second[1:0];
                check("transparent");
                rst_n = 1'b0;
                held  = 2'd0;
                check("reset, transparent");
                coarse = first[1:0];
                check("reset, transparent, new code");
                rst_n = 1'b1;
                held  = first[1:0];
                check("release, transparent");
                upd = 1'b0;
                check("close");
            end
        end

        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

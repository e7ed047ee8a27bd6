`timescale 1ns / 1ps

module ttd_ctrl_tb;

    logic [2:0] coarse;
    logic       upd;
    logic       rst_n;
    logic       thru1, split1, thru2, split2, en2, en3, gm1, gm2, gm3, gm4;

    logic [2:0] held;
    int         checks = 0;
    int         failures = 0;

    ttd_ctrl dut (.*);

    // thru1 split1 thru2 split2, en2 en3, gm1 gm2 gm3 gm4
    function automatic logic [9:0] expected(input logic [2:0] code);
        case (code)
            3'd0:    return 10'b0000_00_0000;
            3'd1:    return 10'b0100_10_1000;
            3'd2:    return 10'b1000_10_1100;
            3'd3:    return 10'b1001_11_1110;
            3'd4:    return 10'b1010_11_1111;
            3'd5:    return 10'b1010_11_1111;
            3'd6:    return 10'b1010_11_1111;
            3'd7:    return 10'b1010_11_1111;
            default: return 10'bx;
        endcase
    endfunction

    task automatic check(input string step);
        logic [9:0] outputs, want;
        #5;
        outputs = {thru1, split1, thru2, split2, en2, en3, gm1, gm2, gm3, gm4};
        want    = expected(held);
        checks++;
        if (outputs !== want) begin
            failures++;
            $display("mismatch at %t, %s: code %0d, thru1 split1 thru2 split2 en2 en3 gm1..gm4 %b, want %b",
                     $realtime, step, held, outputs, want);
        end
    endtask

    task automatic load(input logic [2:0] code);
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
        coarse = 3'd0;
        upd    = 1'b0;
        rst_n  = 1'b0;
        held   = 3'd0;
        check("reset");
        rst_n = 1'b1;
        check("release");

        for (int first = 0; first < 8; first++) begin
            for (int second = 0; second < 8; second++) begin
                load(first[2:0]);

                // opaque: every input code is ignored
                for (int other = 0; other < 8; other++) begin
                    coarse = other[2:0];
                    check("opaque");
                end

                // change through a new load
                load(second[2:0]);

                // change while transparent
                load(first[2:0]);
                upd = 1'b1;
                check("open");
                coarse = second[2:0];
                held   = second[2:0];
                check("transparent");
                upd = 1'b0;
                check("close");

                // transparent: the output follows every input code
                upd = 1'b1;
                for (int other = 0; other < 8; other++) begin
                    coarse = other[2:0];
                    held   = other[2:0];
                    check("transparent");
                end
                upd = 1'b0;
                check("close");

                // reset while opaque, then release while opaque
                load(first[2:0]);
                rst_n = 1'b0;
                held  = 3'd0;
                check("reset, opaque");
                coarse = second[2:0];
                check("reset, opaque, new code");
                rst_n = 1'b1;
                check("release, opaque");

                // reset while transparent, then release while transparent
                load(first[2:0]);
                coarse = second[2:0];
                upd    = 1'b1;
                held   = second[2:0];
                check("transparent");
                rst_n = 1'b0;
                held  = 3'd0;
                check("reset, transparent");
                coarse = first[2:0];
                check("reset, transparent, new code");
                rst_n = 1'b1;
                held  = first[2:0];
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

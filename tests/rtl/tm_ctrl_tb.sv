//------------------------------------------------------------------------------
// tm_ctrl_tb.sv  reset without CLK, and mode changes with exactly 4 edges
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// Self-checking: prints one line per check and "failures = N" at the end;
// an unknown EN bit counts as a failure.
module tm_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       tm_short = 1'b0;
    logic       tm_inj = 1'b0;
    logic       tm_mon = 1'b0;
    logic [4:0] en;
    int         failures = 0;

    tm_ctrl dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .TM_SHORT (tm_short),
        .TM_INJ   (tm_inj),
        .TM_MON   (tm_mon),
        .EN       (en)
    );

    task automatic edges(input int count);
        repeat (count) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
        end
    endtask

    task automatic expect_en(input logic [4:0] want, input string what);
        if ($isunknown(en) || en !== want) begin
            failures++;
            $display("FAIL %s: EN is %b, expected %b", what, en, want);
        end else begin
            $display("ok   %s: EN is %b", what, en);
        end
    endtask

    // After a pin change or a reset release: EN as it must stand after
    // edge 3 and after edge 4, with CLK stopped between the checks.
    task automatic change(input logic [4:0] at3, input logic [4:0] at4,
                          input string what);
        #100 edges(3);
        expect_en(at3, {what, ", edge 3"});
        edges(1);
        expect_en(at4, {what, ", edge 4"});
    endtask

    initial begin
        // power-up with CLK stopped: RST_N goes from unknown to low, and
        // gives normal mode and SETTLE with no clock edge at all
        #1 rst_n = 1'b0;
        #10 expect_en(5'b10000, "reset, CLK never toggled");

        // release: SETTLE holds until edge 4, then normal mode
        #10 rst_n = 1'b1;
        change(5'b10000, 5'b00000, "release");

        // into short mode; CLK then stops and the mode holds
        tm_short = 1'b1;
        change(5'b00000, 5'b00001, "short");
        #1000 expect_en(5'b00001, "short held with CLK stopped");

        // back to normal: short clears by edge 3
        tm_short = 1'b0;
        change(5'b00000, 5'b00000, "normal");

        // inject: short and inject set together on edge 4
        tm_inj = 1'b1;
        change(5'b00000, 5'b00011, "inject");

        // inject to monitor CM: old enables clear one edge before new set
        tm_inj = 1'b0;
        tm_mon = 1'b1;
        change(5'b00000, 5'b00100, "monitor CM");

        // reset with CLK stopped clears the mode and sets SETTLE at once
        #100 rst_n = 1'b0;
        #10 expect_en(5'b10000, "reset with CLK stopped");
        #100 rst_n = 1'b1;
        tm_mon = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

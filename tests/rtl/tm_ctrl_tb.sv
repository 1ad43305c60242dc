//------------------------------------------------------------------------------
// tm_ctrl_tb.sv  reset without CLK, mode changes with exact edge counts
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

    // After a change of SHORT or INJECT: SETTLE still set after edge 1027
    // and clear after edge 1028, with CLK stopped between the checks.
    task automatic release_settle(input logic [3:0] mode, input string what);
        #100 edges(1023);
        expect_en({1'b1, mode}, {what, ", edge 1027"});
        edges(1);
        expect_en({1'b0, mode}, {what, ", edge 1028"});
    endtask

    initial begin
        // power-up with CLK stopped: RST_N goes from unknown to low, and
        // gives normal mode and SETTLE with no clock edge at all
        #1 rst_n = 1'b0;
        #10 expect_en(5'b10000, "reset, CLK never toggled");

        // release: SETTLE holds until edge 4, then normal mode
        #10 rst_n = 1'b1;
        change(5'b10000, 5'b00000, "release");

        // into short mode: SETTLE set with the break on edge 3, held 1024
        // edges after SHORT closes; CLK then stops and the mode holds
        tm_short = 1'b1;
        change(5'b10000, 5'b10001, "short");
        release_settle(4'b0001, "short");
        #1000 expect_en(5'b00001, "short held with CLK stopped");

        // back to normal: short clears by edge 3, SETTLE around the move
        tm_short = 1'b0;
        change(5'b10000, 5'b10000, "normal");
        release_settle(4'b0000, "normal");

        // inject: short and inject set together on edge 4
        tm_inj = 1'b1;
        change(5'b10000, 5'b10011, "inject");
        release_settle(4'b0011, "inject");

        // inject to monitor CM: old enables clear one edge before new set
        tm_inj = 1'b0;
        tm_mon = 1'b1;
        change(5'b10000, 5'b10100, "monitor CM");
        release_settle(4'b0100, "monitor CM");

        // monitor CM to monitor bias: SHORT closes, so SETTLE again
        tm_inj = 1'b1;
        change(5'b10000, 5'b11001, "monitor bias");
        release_settle(4'b1001, "monitor bias");

        // monitor bias to short: SHORT stays closed, no SETTLE
        tm_short = 1'b1;
        tm_inj = 1'b0;
        tm_mon = 1'b0;
        change(5'b00001, 5'b00001, "short from monitor bias");
        tm_short = 1'b0;

        // reset with CLK stopped clears the mode and sets SETTLE at once
        #100 rst_n = 1'b0;
        #10 expect_en(5'b10000, "reset with CLK stopped");
        #100 rst_n = 1'b1;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

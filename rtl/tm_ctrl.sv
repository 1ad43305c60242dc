//------------------------------------------------------------------------------
// tm_ctrl.sv  test-mode synchroniser, decode and sequencer
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// Latency in CLK rising edges, counting as edge 1 the first edge that samples
// the new pin level: enables that turn off fall on edge 3 and enables that turn
// on rise on edge 4, so EN is final after 4 edges. After RST_N is released with
// the pins static, EN reaches the decoded mode on edge 4. A pin that changes
// close to an edge can be taken one edge later.
//
// EN[4] is SETTLE, which ties the summing nodes to the feedback nodes.
//   - RST_N low sets it without CLK. After the release it clears on edge 4
//     if the decoded mode leaves SHORT and INJECT open.
//   - A change that opens or closes SHORT or INJECT moves the inputs, so
//     SETTLE is set on edge 3, with the break, and clears on edge 1028, the
//     1024th edge after the enables are final (31.25 ms at 32.768 kHz). The
//     same holds after a reset release into a mode with SHORT or INJECT
//     closed.
// A further change of SHORT or INJECT during the count starts it again.
module tm_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TM_SHORT,
    input  logic       TM_INJ,
    input  logic       TM_MON,
    output logic [4:0] EN
);

    localparam int SHORT    = 0;
    localparam int INJECT   = 1;
    localparam int MON_CM   = 2;
    localparam int MON_BIAS = 3;

    // edges from the final enables to the end of SETTLE after a mode change
    localparam int SETTLE_EDGES = 1024;

    logic [2:0] pins_meta;
    logic [2:0] pins_sync;
    logic [3:0] target;
    logic [3:0] target_q;
    logic [9:0] settle_cnt;
    logic [9:0] settle_last;
    logic       settle_long;
    logic       moving;
    logic       moving_q;

    // two-flop synchronisers
    // Only pins_meta can go metastable at reset release, because every later
    // flop samples its own reset value then, so RST_N needs no synchroniser.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            pins_meta <= '0;
            pins_sync <= '0;
        end else begin
            pins_meta <= {TM_MON, TM_INJ, TM_SHORT};
            pins_sync <= pins_meta;
        end
    end

    // mode decode
    always_comb begin
        target = '0;
        case (pins_sync)
            3'b000:         target = '0;
            3'b001:         target[SHORT] = 1'b1;
            3'b010, 3'b011: begin
                target[SHORT]  = 1'b1;
                target[INJECT] = 1'b1;
            end
            3'b100:         target[MON_CM] = 1'b1;
            3'b101: begin
                target[SHORT]  = 1'b1;
                target[MON_CM] = 1'b1;
            end
            default: begin
                target[SHORT]    = 1'b1;
                target[MON_BIAS] = 1'b1;
            end
        endcase
    end

    // break before make
    // An enable rises only after two successive samples of the decode ask for
    // it, while one sample that drops it clears it, so every mode change
    // clears its old enables one edge before it sets the new ones.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            target_q <= '0;
            EN[3:0]  <= '0;
        end else begin
            target_q <= target;
            EN[3:0]  <= target & target_q;
        end
    end

    // settle after reset and around moves of the inputs
    // moving is set before edge 3 of a change of SHORT or INJECT, and
    // moving_q carries it to edge 4, so the count restarts on both edges
    // whether the change opens or closes a switch. At release the first
    // edge can be missed; only bit 0 of the count changes on it, so SETTLE
    // then falls one edge later, never earlier.
    assign moving      = (target[INJECT:SHORT] != target_q[INJECT:SHORT]);
    assign settle_last = settle_long ? 10'(SETTLE_EDGES - 1) : 10'd3;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            settle_cnt  <= '0;
            settle_long <= 1'b0;
            moving_q    <= 1'b0;
            EN[4]       <= 1'b1;
        end else begin
            moving_q <= moving;
            if (moving || moving_q) begin
                settle_cnt  <= '0;
                settle_long <= 1'b1;
                EN[4]       <= 1'b1;
            end else begin
                if (settle_cnt != settle_last)
                    settle_cnt <= settle_cnt + 10'd1;
                EN[4] <= (settle_cnt != settle_last);
            end
        end
    end

endmodule

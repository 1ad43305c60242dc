//------------------------------------------------------------------------------
// tm_ctrl_check.sv  random pins, resets and CLK stops against a model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module tm_ctrl_check;

    parameter int unsigned SEED   = 1;
    parameter int          EVENTS = 20000;
    parameter int          SHOWN  = 20;

    // edges on which SETTLE clears after a change of SHORT or INJECT and
    // after a reset release, and the least coverage of each kind
    localparam int SETTLE_CLEAR = 1028;
    localparam int RESET_CLEAR  = 4;
    localparam int ENOUGH       = 200;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       tm_short = 1'b0;
    logic       tm_inj = 1'b0;
    logic       tm_mon = 1'b0;
    logic [4:0] en;

    int unsigned state;
    int          failures = 0;
    int          checks = 0;

    tm_ctrl dut (
        .CLK      (clk),
        .RST_N    (rst_n),
        .TM_SHORT (tm_short),
        .TM_INJ   (tm_inj),
        .TM_MON   (tm_mon),
        .EN       (en)
    );

    //--------------------------------------------------------------------------
    // reference model
    //--------------------------------------------------------------------------
    // Pins are kept as {TM_SHORT, TM_INJ, TM_MON}; enables as EN[3:0].
    function logic [3:0] decode(input logic [2:0] pins);
        logic short_pin, inj_pin, mon_pin;
        {short_pin, inj_pin, mon_pin} = pins;
        if (inj_pin && mon_pin) return 4'b1001;
        if (mon_pin)            return {3'b010, short_pin};
        if (inj_pin)            return 4'b0011;
        return {3'b000, short_pin};
    endfunction

    // Levels taken on the last four edges and their decoded modes, packed
    // with the newest in the low bits; reset leaves normal mode in all four.
    // moved marks the edges of the last three on which the SHORT/INJECT pair
    // taken changed, newest in bit 0.
    logic [3:0]  decoded [8];
    logic [11:0] taken;
    logic [15:0] modes;
    logic [2:0]  moved;
    int          last_move;
    int          counted_move;
    int          edge_count;
    logic [4:0]  expected;

    // coverage
    int        settle_ends     = 0;
    int        restarts        = 0;
    int        unseen_pulses   = 0;
    int        short_pulses    = 0;
    int        running_resets  = 0;
    int        stopped_resets  = 0;
    int        stops           = 0;
    bit [63:0] changes         = '0;

    function void model_reset();
        taken        = '0;
        modes        = '0;
        moved        = '0;
        last_move    = -SETTLE_CLEAR;
        counted_move = -SETTLE_CLEAR;
        edge_count   = 0;
        expected     = 5'b10000;
    endfunction

    // An enable stands after an edge when the levels taken two and three
    // edges before both ask for it: a change taken first on edge 1 drops the
    // enables it opens on edge 3 and raises those it closes on edge 4, and a
    // change that returns after one taken edge raises nothing.
    // SETTLE follows the latest change of the SHORT/INJECT pair taken at least
    // two edges before: taken on edge n, it holds SETTLE from edge n+2 to
    // edge n+514. After a release SETTLE holds up to edge 3 in any case.
    function void model_edge();
        logic settle;

        taken = {taken[8:0], tm_short, tm_inj, tm_mon};
        modes = {modes[11:0], decoded[taken[2:0]]};
        moved = {moved[1:0], modes[1:0] != modes[5:4]};
        edge_count++;

        if (taken[2:0] != taken[5:3])
            changes[{taken[5:3], taken[2:0]}] = 1'b1;
        if (moved[0]) begin
            if (edge_count - last_move <= SETTLE_CLEAR - 2)
                restarts++;
            last_move = edge_count;
        end
        if (moved[2])
            counted_move = edge_count - 2;

        settle = (edge_count < RESET_CLEAR)
                 || (edge_count - counted_move <= SETTLE_CLEAR - 2);
        if (expected[4] && !settle && edge_count >= SETTLE_CLEAR)
            settle_ends++;

        expected = {settle, modes[11:8] & modes[15:12]};
    endfunction

    // where a check is made, for the failure lines
    typedef enum {RISING_EDGE, FALLING_EDGE, CLK_STOPPED, RESET_ASSERTED,
                  RESET_RELEASED} place_t;

    function void report(input place_t place);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %s at %0t ns, edge %0d after release: EN is %b, expected %b",
                     place.name(), $realtime, edge_count, en, expected);
    endfunction

    function void check(input place_t place);
        checks++;
        if ($isunknown(en) || en !== expected)
            report(place);
    endfunction

    //--------------------------------------------------------------------------
    // stimulus
    //--------------------------------------------------------------------------
    // $random with its own state variable, so the sequence follows SEED in
    // every simulator
    function int draw(input int low, input int high);
        return low + int'($unsigned($random(state)) % (high - low + 1));
    endfunction

    function logic [2:0] pins();
        return {tm_short, tm_inj, tm_mon};
    endfunction

    task set_pins(input logic [2:0] level);
        {tm_short, tm_inj, tm_mon} = level;
    endtask

    // one to three pins toggled
    task toggle_pins();
        set_pins(pins() ^ 3'(draw(1, 7)));
    endtask

    // The pins and RST_N never move less than 1 ns from a CLK edge, so the
    // edge that takes each level is known exactly. The tasks start and end
    // with CLK low, except rise, which leaves it high for fall.
    task rise();
        #2 clk = 1'b1;
        if (rst_n)
            model_edge();
        #1 check(RISING_EDGE);
    endtask

    task fall();
        #4 clk = 1'b0;
        #1 check(FALLING_EDGE);
        #2;
    endtask

    // The checks are written out here because Icarus spends most of this
    // bench's time on calls, and this loop makes nearly all of them. The
    // model never expects an unknown, so !== alone fails an unknown EN bit.
    task edges(input int count);
        repeat (count) begin
            #2 clk = 1'b1;
            if (rst_n)
                model_edge();
            #1 checks++;
            if (en !== expected)
                report(RISING_EDGE);
            #4 clk = 1'b0;
            #1 checks++;
            if (en !== expected)
                report(FALLING_EDGE);
            #2;
        end
    endtask

    // edges between events: a few in most gaps, some deep into the SETTLE
    // count, and 15 gaps in 1000 that run the count to its end
    task gap();
        int roll;
        roll = draw(0, 999);
        if (roll < 450)
            edges(draw(0, 3));
        else if (roll < 800)
            edges(draw(4, 12));
        else if (roll < 965)
            edges(draw(13, 60));
        else if (roll < 985)
            edges(draw(61, SETTLE_CLEAR - 1));
        else
            edges(draw(SETTLE_CLEAR, SETTLE_CLEAR + 8));
    endtask

    // CLK held for a while; the pins may move meanwhile
    task idle();
        repeat (draw(0, 3)) begin
            #(draw(3, 2000));
            toggle_pins();
            #1 check(CLK_STOPPED);
        end
        #(draw(3, 2000));
    endtask

    task hold_clk(input bit high);
        if (high)
            rise();
        idle();
        if (high)
            fall();
    endtask

    // RST_N asserted and released in either phase of CLK, with CLK running
    // through the reset or held at one level from assertion to release
    task reset_pulse(input bit clk_running, input bit high);
        if (high)
            rise();
        rst_n = 1'b0;
        model_reset();
        #1 check(RESET_ASSERTED);

        if (clk_running) begin
            running_resets++;
            if (high)
                fall();
            repeat (draw(0, 3)) begin
                if (draw(0, 1))
                    toggle_pins();
                edges(draw(0, 3));
            end
            high = draw(0, 1);
            if (high)
                rise();
        end else begin
            stopped_resets++;
            idle();
        end

        rst_n = 1'b1;
        #1 check(RESET_RELEASED);
        if (high)
            fall();
    endtask

    //--------------------------------------------------------------------------
    // run
    //--------------------------------------------------------------------------
    initial begin
        logic [2:0] previous_level;
        int         missing;
        int         roll;

        for (int level = 0; level < 8; level++)
            decoded[level] = decode(3'(level));

        state = SEED;
        if ($value$plusargs("seed=%d", state))
            $display("seed %0d from the command line", state);

        // power-up with CLK stopped: RST_N from unknown to low
        #1 reset_pulse(1'b0, 1'b0);
        gap();

        for (int event_index = 0; event_index < EVENTS; event_index++) begin
            roll = draw(0, 99);
            if (roll < 55) begin
                toggle_pins();
            end else if (roll < 67) begin
                // a change that returns before it is taken or within 3 edges
                previous_level = pins();
                toggle_pins();
                if (draw(0, 2) == 0) begin
                    #1 set_pins(previous_level);
                    unseen_pulses++;
                end else begin
                    edges(draw(1, 3));
                    set_pins(previous_level);
                    short_pulses++;
                end
            end else if (roll < 75) begin
                reset_pulse(1'b1, 1'(draw(0, 1)));
            end else if (roll < 82) begin
                reset_pulse(1'b0, 1'(draw(0, 1)));
            end else begin
                hold_clk(draw(0, 1));
                stops++;
            end
            gap();
        end

        // every change of pin level between any two of the eight levels
        missing = 0;
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++)
                if (from != to && !changes[8 * from + to])
                    missing++;

        $display("covered: %0d SETTLE counts to their end, %0d restarts, %0d of 56 pin changes",
                 settle_ends, restarts, 56 - missing);
        $display("covered: %0d pulses never taken, %0d taken for 1 to 3 edges",
                 unseen_pulses, short_pulses);
        $display("covered: %0d resets with CLK running, %0d with CLK stopped, %0d CLK stops",
                 running_resets, stopped_resets, stops);
        if (missing != 0 || settle_ends < ENOUGH || restarts < ENOUGH
                || unseen_pulses < ENOUGH || short_pulses < ENOUGH
                || running_resets < ENOUGH || stopped_resets < ENOUGH
                || stops < ENOUGH) begin
            failures++;
            $display("FAIL coverage: fewer than %0d of a kind, or a pin change never made",
                     ENOUGH);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

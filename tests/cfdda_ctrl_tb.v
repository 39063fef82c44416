// Testbench of design/cfdda/cfdda_ctrl.v
`timescale 1ns / 1ps

module cfdda_ctrl_tb;

    parameter READY_COUNT = 16;
    parameter MAX_CYCLES = 5000;
    localparam PERIOD = 20.0;

    reg clk = 1'b0;
    reg rst_n = 1'b0;
    reg en = 1'b0;
    reg ok = 1'b0;
    reg req2 = 1'b1;
    reg req1 = 1'b0;
    reg req0 = 1'b0;
    wire pd, t2, t1, t0, ready;
    wire [2:0] code = {t2, t1, t0};

    cfdda_ctrl #(.READY_COUNT(READY_COUNT)) dut (
        .clk(clk), .rst_n(rst_n), .en(en), .ok(ok),
        .req2(req2), .req1(req1), .req0(req0),
        .pd(pd), .t2(t2), .t1(t1), .t0(t0), .ready(ready)
    );

    always #(PERIOD / 2) clk = !clk;

    // timeout
    integer cycles = 0;
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > MAX_CYCLES) begin
            $display("FAIL timeout: no end after %0d clocks", MAX_CYCLES);
            $finish;
        end
    end

    realtime ready_fell_at = -1.0;
    realtime pd_fell_at = -1.0;
    always @(negedge ready) ready_fell_at = $realtime;
    always @(negedge pd) pd_fell_at = $realtime;

    // case bookkeeping
    string case_name;
    string reason;
    reg case_failed;

    task start_case(input string name);
        begin
            case_name = name;
            case_failed = 1'b0;
            reason = "";
        end
    endtask

    task fail(input string why);
        begin
            if (!case_failed)
                reason = why;
            case_failed = 1'b1;
        end
    endtask

    task end_case;
        begin
            if (case_failed)
                $display("FAIL %s: %s", case_name, reason);
            else
                $display("PASS %s", case_name);
        end
    endtask

    // one clock, sampled 1 ns after the rising edge
    task tick;
        begin
            @(posedge clk);
            #1;
            if (ready && (pd || !ok))
                fail($sformatf("ready high with pd %b and ok %b at %0t", pd, ok, $time));
        end
    endtask

    task ticks(input integer n);
        integer k;
        begin
            for (k = 0; k < n; k = k + 1)
                tick;
        end
    endtask

    task expect_state(input string where, input exp_pd, input [2:0] exp_code,
                      input exp_ready);
        begin
            if (pd !== exp_pd)
                fail($sformatf("%s: pd %b, expected %b", where, pd, exp_pd));
            if (code !== exp_code)
                fail($sformatf("%s: code %0d, expected %0d", where, code, exp_code));
            if (ready !== exp_ready)
                fail($sformatf("%s: ready %b, expected %b", where, ready, exp_ready));
        end
    endtask

    task request(input [2:0] value);
        {req2, req1, req0} = value;
    endtask

    // reset with en and ok low and a request of 4, released between edges
    task restart;
        begin
            @(negedge clk);
            rst_n = 1'b0;
            en = 1'b0;
            ok = 1'b0;
            request(3'd4);
            ticks(2);
            @(negedge clk);
            rst_n = 1'b1;
        end
    endtask

    // The request changes at a falling edge; the expected code after each following clock is
    // packed four bits a clock, the first clock in the highest nibble used.
    task walk(input string what, input [2:0] target, input integer n, input [63:0] expected);
        integer k;
        integer previous;
        reg [2:0] want;
        begin
            @(negedge clk);
            request(target);
            previous = code;
            for (k = n - 1; k >= 0; k = k - 1) begin
                tick;
                want = expected[4 * k +: 3];
                if (code !== want)
                    fail($sformatf("%s: code %0d after clock %0d, expected %0d",
                                   what, code, n - k, want));
                if (code > previous + 1 || previous > code + 1)
                    fail($sformatf("%s: code moved from %0d to %0d in one clock",
                                   what, previous, code));
                previous = code;
            end
        end
    endtask

    // three clocks of synchroniser and request register, then one step a clock
    function [63:0] step_of_one(input [2:0] from, input [2:0] to);
        step_of_one = {40'd0, 1'b0, from, 1'b0, from, 1'b0, from, 1'b0, to, 1'b0, to, 1'b0, to};
    endfunction

    // enabled with pd low and ok still low
    task enable;
        begin
            @(negedge clk);
            en = 1'b1;
            ticks(4);
            if (pd !== 1'b0)
                fail("pd still high four clocks after en rose");
        end
    endtask

    task raise_ok_until_ready;
        begin
            @(negedge clk);
            ok = 1'b1;
            ticks(READY_COUNT + 2);
            if (ready !== 1'b1)
                fail($sformatf("ready low %0d clocks after ok rose", READY_COUNT + 2));
        end
    endtask

    // ready stays low for READY_COUNT + 1 clocks and rises on the next one
    task expect_ready_after(input string what, input integer n);
        integer k;
        begin
            for (k = 1; k < n; k = k + 1) begin
                tick;
                if (ready !== 1'b0)
                    fail($sformatf("%s: ready high after clock %0d, expected after clock %0d",
                                   what, k, n));
            end
            tick;
            if (ready !== 1'b1)
                fail($sformatf("%s: ready low after clock %0d", what, n));
        end
    endtask

    integer c;
    realtime t;

    initial begin
        // reset state
        start_case("reset_state");
        ticks(2);
        expect_state("in reset", 1'b1, 3'd4, 1'b0);
        request(3'd0);
        @(negedge clk);
        rst_n = 1'b1;
        // the request register holds 4 until the new request has crossed the synchroniser
        tick;
        expect_state("clock 1 after reset", 1'b1, 3'd4, 1'b0);
        ticks(2);
        expect_state("clock 3 after reset", 1'b1, 3'd4, 1'b0);
        tick;
        expect_state("clock 4 after reset", 1'b1, 3'd3, 1'b0);
        ticks(8);
        expect_state("en low", 1'b1, 3'd0, 1'b0);
        // asynchronous reset from a running state
        en = 1'b1;
        ok = 1'b1;
        ticks(READY_COUNT + 4);
        expect_state("running", 1'b0, 3'd0, 1'b1);
        @(negedge clk);
        #2 rst_n = 1'b0;
        #1 expect_state("1 ns into reset", 1'b1, 3'd4, 1'b0);
        end_case;

        // enable: en crosses two flops, then pd is registered
        start_case("enable");
        restart;
        tick;
        @(negedge clk);
        en = 1'b1;
        t = $realtime;
        ticks(2);
        if (pd !== 1'b1)
            fail("pd fell within two clocks of en rising");
        tick;
        if (pd !== 1'b0)
            fail("pd still high three clocks after en rose");
        if (pd_fell_at - t < 2 * PERIOD || pd_fell_at - t > 3 * PERIOD)
            fail($sformatf("pd fell %0.1f ns after en rose", pd_fell_at - t));
        ticks(3);
        if (pd !== 1'b0)
            fail("pd rose again with en high");
        @(negedge clk);
        en = 1'b0;
        ticks(2);
        if (pd !== 1'b0)
            fail("pd rose within two clocks of en falling");
        tick;
        if (pd !== 1'b1)
            fail("pd still low three clocks after en fell");
        end_case;

        // every single step, with pd high
        start_case("trim_single_steps");
        restart;
        walk("to 0", 3'd0, 10, 64'h4443210000);
        if (pd !== 1'b1)
            fail("pd low with en low");
        for (c = 0; c < 8; c = c + 1) begin
            if (c < 7) begin
                walk($sformatf("%0d to %0d", c, c + 1), c + 1, 6, step_of_one(c, c + 1));
                walk($sformatf("%0d to %0d", c + 1, c), c, 6, step_of_one(c + 1, c));
            end
            if (c > 0) begin
                walk($sformatf("%0d to %0d", c, c - 1), c - 1, 6, step_of_one(c, c - 1));
                walk($sformatf("%0d to %0d", c - 1, c), c, 6, step_of_one(c - 1, c));
            end
            // on to the next code
            if (c < 7)
                walk($sformatf("%0d to %0d", c, c + 1), c + 1, 6, step_of_one(c, c + 1));
        end
        end_case;

        // full-scale moves, with pd low
        start_case("trim_large_move");
        restart;
        enable;
        walk("4 to 7", 3'd7, 8, 64'h44456777);
        walk("7 to 0", 3'd0, 12, 64'h777654321000);
        walk("0 to 7", 3'd7, 12, 64'h000123456777);
        end_case;

        // the request turns back after three steps
        start_case("trim_request_change");
        restart;
        walk("to 0", 3'd0, 9, 64'h444321000);
        walk("0 to 7", 3'd7, 6, 64'h000123);
        walk("then to 2", 3'd2, 10, 64'h4565432222);
        end_case;

        // 3 to 4 with bit 2 rising 0.5 ns before the edge and bits 1 and 0 falling 0.5 ns after
        // it: the synchroniser takes 7 for one clock, and the code still steps once to 4
        start_case("trim_skewed_bits");
        restart;
        walk("to 3", 3'd3, 6, 64'h444333);
        @(posedge clk);
        #(PERIOD - 0.5) req2 = 1'b1;
        #1 {req1, req0} = 2'b00;
        walk("skewed 3 to 4", 3'd4, 8, 64'h33444444);
        end_case;

        // the other skew, bits 1 and 0 falling before bit 2 rises: the synchroniser takes 0 for
        // one clock, so the code dips to 2 for one clock before it climbs to 4
        start_case("trim_skewed_bits_low_first");
        restart;
        walk("to 3", 3'd3, 6, 64'h444333);
        @(posedge clk);
        #(PERIOD - 0.5) {req1, req0} = 2'b00;
        #1 req2 = 1'b1;
        walk("skewed 3 to 4", 3'd4, 8, 64'h33234444);
        end_case;

        // ready on the (READY_COUNT + 2)th edge after ok rises: two edges of synchroniser,
        // then READY_COUNT counted
        start_case("ready_count");
        restart;
        enable;
        ticks(3);
        if (ready !== 1'b0)
            fail("ready high before ok rose");
        @(negedge clk);
        ok = 1'b1;
        expect_ready_after("ok rose", READY_COUNT + 2);
        ticks(5);
        if (ready !== 1'b1)
            fail("ready fell with ok and en high");
        end_case;

        // with pd high ready waits, and counts READY_COUNT from the edge pd falls
        start_case("ready_needs_pd_low");
        restart;
        @(negedge clk);
        ok = 1'b1;
        ticks(READY_COUNT + 8);
        if (ready !== 1'b0)
            fail("ready rose with pd high");
        @(negedge clk);
        en = 1'b1;
        ticks(3);
        if (pd !== 1'b0)
            fail("pd still high three clocks after en rose");
        expect_ready_after("pd fell", READY_COUNT);
        end_case;

        // ok low for two clocks halfway through the count
        start_case("ok_drop_mid_count");
        restart;
        enable;
        @(negedge clk);
        ok = 1'b1;
        ticks(READY_COUNT / 2);
        @(negedge clk);
        ok = 1'b0;
        ticks(2);
        @(negedge clk);
        ok = 1'b1;
        expect_ready_after("ok returned", READY_COUNT + 2);
        end_case;

        // ok falling clears ready in the same time step
        start_case("ok_fall_after_ready");
        restart;
        enable;
        raise_ok_until_ready;
        @(negedge clk);
        #3 ok = 1'b0;
        t = $realtime;
        #0.5;
        if (ready !== 1'b0)
            fail("ready still high 0.5 ns after ok fell");
        else if (ready_fell_at != t)
            fail($sformatf("ready fell at %0.3f ns, ok at %0.3f ns", ready_fell_at, t));
        ticks(3);
        if (ready !== 1'b0)
            fail("ready high with ok low");
        end_case;

        // 2 ns low on ok between edges, once with ready high and once halfway through the count
        start_case("ok_glitch");
        restart;
        enable;
        raise_ok_until_ready;
        @(negedge clk);
        #3 ok = 1'b0;
        t = $realtime;
        #2 ok = 1'b1;
        if (ready_fell_at != t)
            fail("ready not cleared by a 2 ns low on ok");
        expect_ready_after("glitch with ready high", READY_COUNT + 2);
        ticks(READY_COUNT / 2);
        @(negedge clk);
        ok = 1'b0;
        ticks(3);
        @(negedge clk);
        ok = 1'b1;
        ticks(READY_COUNT / 2);
        @(negedge clk);
        #3 ok = 1'b0;
        #2 ok = 1'b1;
        expect_ready_after("glitch halfway through the count", READY_COUNT + 2);
        end_case;

        // en falling clears ready on the edge pd rises, and the count restarts
        start_case("en_fall_clears_ready");
        restart;
        enable;
        raise_ok_until_ready;
        @(negedge clk);
        en = 1'b0;
        ticks(2);
        if (ready !== 1'b1 || pd !== 1'b0)
            fail("ready or pd moved within two clocks of en falling");
        tick;
        if (pd !== 1'b1 || ready !== 1'b0)
            fail($sformatf("pd %b and ready %b three clocks after en fell", pd, ready));
        @(negedge clk);
        en = 1'b1;
        ticks(3);
        expect_ready_after("pd fell again", READY_COUNT);
        end_case;

        $finish;
    end

endmodule

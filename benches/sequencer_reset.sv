// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset;

    localparam realtime PERIOD = 2.5;
    localparam int TRIALS = 200;
    localparam int SEED = 11;
    localparam int RELEASE_PERIODS = 12;

    int seed = SEED;

    // Inputs start unknown, RST_N too
    logic        clk = 1'b0;
    logic        clock_enable = 1'b0;
    logic        rst_n;
    logic        req, we, sleep_req;
    logic [3:0]  addr;
    logic [15:0] din, sense;

    logic [15:0] dout, wdata;
    logic [3:0]  row;
    logic        ready, asleep, rwl_en, wwl_en, pre_n, sae, sleep, wl_hold;

    knit_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .REQ(req), .WE(we), .ADDR(addr), .DIN(din), .SLEEP_REQ(sleep_req),
        .SENSE(sense), .DOUT(dout), .READY(ready), .ASLEEP(asleep), .ROW(row), .RWL_EN(rwl_en),
        .WWL_EN(wwl_en), .PRE_N(pre_n), .SAE(sae), .WDATA(wdata), .SLEEP(sleep), .WL_HOLD(wl_hold)
    );

    always #(PERIOD / 2) clk = clock_enable ? ~clk : 1'b0;

    int unknown_outputs = 0;
    int checks = 0;

    function automatic int draw(int range);
        return int'($unsigned($random(seed)) % range);
    endfunction

    // Count the X and Z bits of every output
    task automatic check(string moment);
        logic [43:0] outputs;
        string       names;
        int          found = 0;

        outputs = {dout, ready, asleep, row, rwl_en, wwl_en, pre_n, sae, wdata, sleep, wl_hold};
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) found++;
        checks++;
        if (found != 0) begin
            unknown_outputs += found;
            names = "";
            if (^dout === 1'bx) names = {names, " DOUT"};
            if (^ready === 1'bx) names = {names, " READY"};
            if (^asleep === 1'bx) names = {names, " ASLEEP"};
            if (^row === 1'bx) names = {names, " ROW"};
            if (^rwl_en === 1'bx) names = {names, " RWL_EN"};
            if (^wwl_en === 1'bx) names = {names, " WWL_EN"};
            if (^pre_n === 1'bx) names = {names, " PRE_N"};
            if (^sae === 1'bx) names = {names, " SAE"};
            if (^wdata === 1'bx) names = {names, " WDATA"};
            if (^sleep === 1'bx) names = {names, " SLEEP"};
            if (^wl_hold === 1'bx) names = {names, " WL_HOLD"};
            $display("FAIL %0d unknown output bits %s at %0.3f ns:%s", found, moment, $realtime, names);
        end
    endtask

    task automatic unknown_inputs();
        req = 1'bx;
        we = 1'bx;
        sleep_req = 1'bx;
        addr = 'x;
        din = 'x;
        sense = 'x;
    endtask

    // Keep SLEEP_REQ mostly low so that the sequencer wakes and runs accesses between resets
    task automatic random_inputs();
        req = draw(2);
        we = draw(2);
        sleep_req = draw(8) == 0;
        addr = draw(16);
        din = draw(65536);
        sense = draw(65536);
    endtask

    task automatic periods(int count, string moment, logic randomise);
        repeat (count) begin
            @(negedge clk);
            check(moment);
            if (randomise) random_inputs();
        end
    endtask

    initial begin
        $display("sequencer reset test, seed %0d, %0d trials", SEED, TRIALS);
        unknown_inputs();

        // Assert reset from X with the clock stopped
        #1;
        rst_n = 1'b0;
        #0.1;
        check("after reset from X with CLK stopped");

        // Run the clock in reset, then release with every input still unknown
        #1;
        clock_enable = 1'b1;
        periods(4, "in reset with unknown inputs", 1'b0);
        rst_n = 1'b1;
        periods(RELEASE_PERIODS, "after release with unknown inputs", 1'b0);

        // Reset at a random moment of random activity, with known or unknown inputs
        for (int trial = 0; trial < TRIALS; trial++) begin
            logic unknown;

            unknown = draw(4) == 0;
            periods(draw(40), "between resets", 1'b1);
            #(0.03 + 0.1 * draw(25));
            rst_n = 1'b0;
            if (unknown) unknown_inputs();
            #0.01;
            check("after reset is asserted");
            periods(1 + draw(4), "in reset", !unknown);
            rst_n = 1'b1;
            periods(RELEASE_PERIODS, "after reset release", !unknown);
            if ((trial + 1) % 50 == 0)
                $display("trial %0d of %0d, %0d checks, %0d unknown output bits so far", trial + 1, TRIALS,
                         checks, unknown_outputs);
        end

        $display("%0d checks of %0d output bits", checks, 44);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

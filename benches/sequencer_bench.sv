// Sequencer testbench around the macro model

`timescale 1ns / 1ps

module sequencer_bench;

    localparam realtime PERIOD = 2.5;
    localparam int WAKE_CYCLES = 6;
    localparam int SYNC_EDGES = 2;
    localparam int OPERATIONS = 2000;
    localparam int SEED = 1;
    localparam int TAKE_LIMIT = 64;

    // Delay the macro lines by the routed sequencer's clock-to-output bound at the slow corner, 0.9 ns, which
    // its flow constraints hold every access line to.
    localparam realtime OUTPUT_DELAY = 0.9;

    int seed = SEED;

    // Clock, stopped low in power-down
    logic clk = 1'b0;
    logic clock_enable = 1'b0;

    always #(PERIOD / 2) clk = clock_enable ? ~clk : 1'b0;

    // Host side
    logic        rst_n;
    logic        req = 1'b0, we = 1'b0, sleep_req = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;
    logic        ready, asleep;

    // Macro side
    logic [3:0]  row;
    logic        rwl_en, wwl_en, pre_n, sae, sleep, wl_hold;
    logic [15:0] wdata, sense;

    knit_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .REQ(req), .WE(we), .ADDR(addr), .DIN(din), .SLEEP_REQ(sleep_req),
        .SENSE(sense), .DOUT(dout), .READY(ready), .ASLEEP(asleep), .ROW(row), .RWL_EN(rwl_en),
        .WWL_EN(wwl_en), .PRE_N(pre_n), .SAE(sae), .WDATA(wdata), .SLEEP(sleep), .WL_HOLD(wl_hold)
    );

    logic [25:0] lines, macro_lines;
    logic [3:0]  macro_row;
    logic        macro_rwl_en, macro_wwl_en, macro_pre_n, macro_sae, macro_sleep, macro_wl_hold;
    logic [15:0] macro_wdata;

    assign lines = {row, rwl_en, wwl_en, pre_n, sae, wdata, sleep, wl_hold};

    always @(lines) macro_lines <= #(OUTPUT_DELAY) lines;

    assign {macro_row, macro_rwl_en, macro_wwl_en, macro_pre_n, macro_sae, macro_wdata, macro_sleep,
            macro_wl_hold} = macro_lines;

    knit_rail_model macro (
        .ROW(macro_row), .RWL_EN(macro_rwl_en), .WWL_EN(macro_wwl_en), .PRE_N(macro_pre_n), .SAE(macro_sae),
        .WDATA(macro_wdata), .SLEEP(macro_sleep), .WL_HOLD(macro_wl_hold), .SENSE(sense)
    );

    // Tallies
    int failures = 0;
    int dout_failures = 0, ready_failures = 0, asleep_failures = 0, line_failures = 0;
    int operations = 0, reads = 0, writes = 0, power_downs = 0, wake_reads = 0, same_edge = 0, resets = 0;
    int judged_reads = 0, unjudged_reads = 0, cut_writes = 0, back_to_back = 0;
    int reported;

    task automatic fail(string what);
        failures++;
        $display("FAIL %s at %0.3f ns", what, $realtime);
    endtask

    function automatic int draw(int range);
        return int'($unsigned($random(seed)) % range);
    endfunction

    // Reference memory
    // A row whose write was cut by reset holds an unknown word until it is written again, so a read of it
    // is not judged.
    logic [15:0] memory [16];
    logic        known [16];

    initial for (int index = 0; index < 16; index++) known[index] = 1'b0;

    // Predicted protocol
    // The release of RST_N passes a two-flop synchroniser before the wake-up starts. READY rises at W6, so a
    // REQ held through the wake-up starts phase 1 at W7, and the line checks fail a read that starts on any
    // other edge.
    typedef enum {HELD, SLEEPING, WAKING, IDLE, BUSY} mode_t;

    mode_t       mode = HELD;
    int          count = 0;
    int          accepted = 0;
    logic        expect_ready = 1'b0;
    logic        expect_asleep = 1'b1;
    logic        access_write;
    logic [3:0]  access_row;
    logic [15:0] access_word;
    logic [15:0] expect_dout;
    logic        dout_judged = 1'b0;
    logic        dout_failed = 1'b0;

    task automatic take_or_sleep();
        if (req) begin
            mode = BUSY;
            count = 0;
            expect_ready = 1'b0;
            access_write = we;
            access_row = addr;
            access_word = din;
            accepted++;
        end else if (sleep_req) begin
            mode = SLEEPING;
            expect_ready = 1'b0;
            expect_asleep = 1'b1;
        end else begin
            mode = IDLE;
            expect_ready = 1'b1;
        end
    endtask

    always @(posedge clk) begin
        case (mode)
            HELD: begin
                if (rst_n === 1'b1) count++;
                if (count == SYNC_EDGES) mode = SLEEPING;
            end

            SLEEPING: begin
                if (sleep_req === 1'b0) begin
                    mode = WAKING;
                    count = 0;
                    expect_asleep = 1'b0;
                end
            end

            WAKING: begin
                count++;
                if (count == WAKE_CYCLES) begin
                    mode = IDLE;
                    expect_ready = 1'b1;
                end
            end

            IDLE: take_or_sleep();

            BUSY: begin
                count++;
                if (count == 3) begin
                    expect_ready = 1'b1;
                    if (!access_write) begin
                        dout_failed = 1'b0;
                        dout_judged = known[access_row];
                        expect_dout = memory[access_row];
                        if (known[access_row]) judged_reads++;
                        else unjudged_reads++;
                    end
                end else if (count == 4) begin
                    if (access_write) begin
                        memory[access_row] = access_word;
                        known[access_row] = 1'b1;
                    end
                    take_or_sleep();
                end
            end
        endcase
    end

    // Follow the asynchronous reset
    always @(negedge rst_n) begin
        if (mode == BUSY && access_write) begin
            known[access_row] = 1'b0;
            cut_writes++;
        end
        mode = HELD;
        count = 0;
        expect_ready = 1'b0;
        expect_asleep = 1'b1;
        dout_judged = 1'b0;
    end

    // Compare the outputs with the prediction
    task automatic check_outputs();
        string wrong;

        if (ready !== expect_ready) begin
            ready_failures++;
            fail($sformatf("READY is %b, expected %b", ready, expect_ready));
        end
        if (asleep !== expect_asleep) begin
            asleep_failures++;
            fail($sformatf("ASLEEP is %b, expected %b", asleep, expect_asleep));
        end
        if (dout_judged && !dout_failed && dout !== expect_dout) begin
            dout_failed = 1'b1;
            dout_failures++;
            fail($sformatf("DOUT is %h after the read of row %0d, expected %h", dout, access_row, expect_dout));
        end

        wrong = "";
        case (mode)
            HELD, SLEEPING: begin
                if (sleep !== 1'b1 || wl_hold !== 1'b1) wrong = {wrong, " SLEEP or WL_HOLD low"};
                if ({rwl_en, wwl_en, sae, pre_n} !== 4'b0000) wrong = {wrong, " an enable or PRE_N high"};
                if (wdata !== 16'h0000) wrong = {wrong, " WDATA not parked at 0"};
            end

            WAKING: begin
                if (sleep !== 1'b0) wrong = {wrong, " SLEEP high"};
                if (wl_hold !== (count < 2)) wrong = {wrong, $sformatf(" WL_HOLD %b %0d periods after the wake edge", wl_hold, count)};
                if ({rwl_en, wwl_en, sae, pre_n} !== 4'b0000) wrong = {wrong, " an enable or PRE_N high"};
            end

            IDLE: begin
                if (sleep !== 1'b0 || wl_hold !== 1'b0) wrong = {wrong, " SLEEP or WL_HOLD high"};
                if ({rwl_en, wwl_en, sae, pre_n} !== 4'b0000) wrong = {wrong, " an enable or PRE_N high"};
            end

            BUSY: begin
                if (sleep !== 1'b0 || wl_hold !== 1'b0) wrong = {wrong, " SLEEP or WL_HOLD high"};
                if (row !== access_row) wrong = {wrong, $sformatf(" ROW %0d", row)};
                if (access_write) begin
                    if ({rwl_en, sae} !== 2'b00) wrong = {wrong, " RWL_EN or SAE high"};
                    if (wwl_en !== (count == 2)) wrong = {wrong, $sformatf(" WWL_EN %b", wwl_en)};
                    if (pre_n !== (count < 3)) wrong = {wrong, $sformatf(" PRE_N %b", pre_n)};
                    if (wdata !== access_word) wrong = {wrong, $sformatf(" WDATA %h", wdata)};
                end else begin
                    if (wwl_en !== 1'b0) wrong = {wrong, " WWL_EN high"};
                    if (rwl_en !== (count == 0)) wrong = {wrong, $sformatf(" RWL_EN %b", rwl_en)};
                    if (sae !== (count == 1 || count == 2)) wrong = {wrong, $sformatf(" SAE %b", sae)};
                    if (pre_n !== (count < 3)) wrong = {wrong, $sformatf(" PRE_N %b", pre_n)};
                end
            end
        endcase
        if (wrong != "") begin
            line_failures++;
            fail($sformatf("macro lines in %s, period %0d:%s", mode.name(), count, wrong));
        end
    endtask

    always @(negedge clk) check_outputs();

    // Host steps, each starting just after a falling CLK edge
    task automatic periods(int number);
        repeat (number) @(negedge clk);
    endtask

    task automatic give_up(string what);
        fail(what);
        $display("failures = %0d", failures);
        $finish;
    endtask

    task automatic wait_ready();
        for (int waited = 0; !expect_ready; waited++) begin
            if (waited == TAKE_LIMIT) give_up($sformatf("READY not predicted in %0d periods", TAKE_LIMIT));
            @(negedge clk);
        end
    endtask

    // Hold REQ until an edge takes the access, then scramble the inputs that the sequencer must ignore
    task automatic request(logic store, logic [3:0] target, logic [15:0] word);
        int taken = accepted;

        req = 1'b1;
        we = store;
        addr = target;
        din = word;
        for (int waited = 0; accepted == taken; waited++) begin
            if (waited == TAKE_LIMIT) give_up($sformatf("the access to row %0d was not taken in %0d periods", target, TAKE_LIMIT));
            @(negedge clk);
        end
        if (store) writes++;
        else reads++;
        operations++;
    endtask

    task automatic release_request();
        req = 1'b0;
        we = draw(2);
        addr = draw(16);
        din = draw(65536);
    endtask

    // Leave a gap of idle periods, or none, so that the next access runs back to back
    task automatic access(logic store, logic [3:0] target, logic [15:0] word, int gap);
        request(store, target, word);
        if (gap == 0) back_to_back++;
        else begin
            release_request();
            periods(gap);
        end
    endtask

    // Stop the clock in power-down and restart it off the clock grid
    task automatic hold_asleep(int hold_periods, logic read_at_wake, logic [3:0] target);
        periods(1);
        if (mode != SLEEPING) give_up("power-down not predicted");
        clock_enable = 1'b0;
        #(hold_periods * PERIOD + 0.3);
        check_outputs();
        sleep_req = 1'b0;
        if (read_at_wake) begin
            req = 1'b1;
            we = 1'b0;
            addr = target;
        end
        clock_enable = 1'b1;
        power_downs++;
        operations++;
        if (read_at_wake) begin
            wake_reads++;
            request(1'b0, target, 16'h0000);
            release_request();
        end
    endtask

    task automatic power_down(int hold_periods, logic read_at_wake, logic [3:0] target);
        release_request();
        wait_ready();
        sleep_req = 1'b1;
        periods(1);
        hold_asleep(hold_periods, read_at_wake, target);
    endtask

    // Sample REQ and SLEEP_REQ on one edge, so that the access runs before power-down
    task automatic request_and_sleep(logic store, logic [3:0] target, logic [15:0] word, int hold_periods);
        release_request();
        wait_ready();
        sleep_req = 1'b1;
        request(store, target, word);
        release_request();
        same_edge++;
        wait (mode == SLEEPING);
        hold_asleep(hold_periods, 1'b1, target);
    endtask

    // Assert reset at an offset from the negedge after the accepting edge, off the clock grid
    task automatic reset_during(logic store, logic [3:0] target, logic [15:0] word, int tenths);
        request(store, target, word);
        release_request();
        #(0.03 + 0.1 * tenths);
        rst_n = 1'b0;
        resets++;
        periods(1 + draw(3));
        rst_n = 1'b1;
    endtask

    function automatic logic [3:0] known_row();
        logic [3:0] target;

        target = draw(16);
        for (int tries = 0; tries < 4 && !known[target]; tries++) target = draw(16);
        return target;
    endfunction

    function automatic int random_gap();
        int gaps [7];

        gaps = '{0, 0, 0, 1, 2, 3, 5};
        return gaps[draw(7)];
    endfunction

    initial begin
        $display("sequencer bench around the macro model, seed %0d, %0d operations", SEED, OPERATIONS);

        // Reset from X with the clock stopped, then wake
        #0.1;
        rst_n = 1'b0;
        #0.9;
        clock_enable = 1'b1;
        periods(3);
        rst_n = 1'b1;

        // Write every row back to back, then read them back to back and with gaps
        for (int target = 0; target < 16; target++) access(1'b1, target, 16'hA5C3 ^ (target * 16'h1111), 0);
        for (int target = 0; target < 16; target++) access(1'b0, target, 16'h0000, 0);
        for (int target = 15; target >= 0; target--) access(1'b0, target, 16'h0000, 1 + target % 4);

        // Read a row right after its write, and write it after its read
        access(1'b1, 5, 16'h0001, 0);
        access(1'b0, 5, 16'h0000, 0);
        access(1'b1, 5, 16'hFFFE, 0);
        access(1'b0, 5, 16'h0000, 2);

        // Power down with a read held through the wake-up, then with none
        power_down(80, 1'b1, 9);
        power_down(4, 1'b0, 0);

        // Request a read, then a write, on the power-down edge
        request_and_sleep(1'b0, 3, 16'h0000, 10);
        request_and_sleep(1'b1, 12, 16'h3C3C, 10);

        // Cut a write while WWL_EN is high, read the row unjudged, then write it again
        reset_during(1'b1, 7, 16'h7777, 43);
        access(1'b0, 7, 16'h0000, 1);
        access(1'b1, 7, 16'h0770, 0);
        access(1'b0, 7, 16'h0000, 1);

        // Cut a read while SAE is high
        reset_during(1'b0, 2, 16'h0000, 23);
        access(1'b0, 2, 16'h0000, 0);

        $display("directed part done after %0d operations, %0d failures", operations, failures);

        // Random operations
        reported = 0;
        while (operations < OPERATIONS) begin
            int choice;
            logic [3:0] target;

            choice = draw(100);
            if (choice < 40) access(1'b0, known_row(), 16'h0000, random_gap());
            else if (choice < 72) access(1'b1, draw(16), draw(65536), random_gap());
            else if (choice < 77) begin
                target = draw(16);
                access(1'b1, target, draw(65536), 0);
                access(1'b0, target, 16'h0000, random_gap());
            end else if (choice < 85) power_down(3 + draw(80), draw(2), known_row());
            else if (choice < 91) request_and_sleep(draw(2), draw(16), draw(65536), 3 + draw(20));
            else if (choice < 96) reset_during(draw(2), draw(16), draw(65536), draw(85));
            else begin
                release_request();
                periods(1 + draw(8));
            end
            if (operations >= reported + 250) begin
                reported = operations - operations % 250;
                $display("operation %0d of %0d, %0d failures", operations, OPERATIONS, failures);
            end
        end

        // Let the last access end
        release_request();
        wait_ready();
        periods(4);

        if (judged_reads < OPERATIONS / 10) fail($sformatf("only %0d reads were judged", judged_reads));

        $display("%0d reads (%0d judged, %0d not judged on rows that a cut write left unknown), %0d writes, %0d back to back",
                 reads, judged_reads, unjudged_reads, writes, back_to_back);
        $display("%0d power-downs (%0d with a read held through the wake-up), %0d with REQ on the power-down edge",
                 power_downs, wake_reads, same_edge);
        $display("%0d resets during an access, %0d writes cut", resets, cut_writes);
        $display("failures: %0d DOUT, %0d READY, %0d ASLEEP, %0d macro lines", dout_failures, ready_failures,
                 asleep_failures, line_failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Sequencer race and wake-up test

`timescale 1ns / 10ps

module sequencer_race_tb;

    logic        clk = 1'b0, rst_n = 1'b0, req = 1'b0, we = 1'b0, sleep_req = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0, sense = '0;
    logic [15:0] dout, wdata;
    logic        ready, asleep, rwl_en, wwl_en, pre_n, sae, sleep, wl_hold;
    logic [3:0]  row;
    int          failures = 0;

    knit_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .REQ(req), .WE(we), .ADDR(addr), .DIN(din), .SLEEP_REQ(sleep_req),
        .SENSE(sense), .DOUT(dout), .READY(ready), .ASLEEP(asleep), .ROW(row), .RWL_EN(rwl_en),
        .WWL_EN(wwl_en), .PRE_N(pre_n), .SAE(sae), .WDATA(wdata), .SLEEP(sleep), .WL_HOLD(wl_hold)
    );

    always #1.25 clk = ~clk;

    task automatic check(string what, logic condition);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s at %0.2f ns", what, $realtime);
        end else begin
            $display("ok   %s", what);
        end
    endtask

    // Record the write that reaches the word line
    logic [3:0]  written_row = '0;
    logic [15:0] written_word = '0;
    int          writes = 0;
    realtime     write_time = 0, asleep_time = 0, wake_edge = 0, ready_time = 0, start_time = 0;

    always @(posedge wwl_en) begin
        writes++;
        written_row = row;
        written_word = wdata;
        write_time = $realtime;
    end

    always @(posedge ready) if (ready_time == 0 && wake_edge != 0) ready_time = $realtime;
    always @(posedge pre_n) if (start_time == 0 && wake_edge != 0) start_time = $realtime;

    initial begin
        // Leave reset and wake
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        wait (ready === 1'b1);
        check("no output is unknown after reset", ^{dout, ready, asleep, row, rwl_en, wwl_en, pre_n, sae, wdata, sleep, wl_hold} !== 1'bx);

        // Request a write and power-down on one edge
        @(negedge clk);
        req = 1'b1;
        we = 1'b1;
        addr = 4'd3;
        din = 16'hA5A5;
        sleep_req = 1'b1;
        @(negedge clk);
        req = 1'b0;
        we = 1'b0;
        wait (asleep === 1'b1);
        asleep_time = $realtime;
        check("the write reaches row 3", writes == 1 && written_row == 4'd3);
        check("the written word is A5A5", written_word == 16'hA5A5);
        check("power-down follows the write", write_time != 0 && asleep_time > write_time);
        check("SLEEP and WL_HOLD are high in power-down", sleep === 1'b1 && wl_hold === 1'b1);
        check("WDATA is parked at 0 in power-down", wdata === 16'h0000);

        // Wake with a read held
        repeat (3) @(negedge clk);
        sleep_req = 1'b0;
        req = 1'b1;
        addr = 4'd3;
        @(posedge clk);
        wake_edge = $realtime;
        wait (start_time != 0);
        req = 1'b0;
        check("READY rises six periods after the wake edge", ready_time - wake_edge > 14.9 && ready_time - wake_edge < 15.1);
        check("the first read starts 17.5 ns after the wake edge", start_time - wake_edge > 17.4 && start_time - wake_edge < 17.6);
        check("WL_HOLD is low by the first read", wl_hold === 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2000;
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule

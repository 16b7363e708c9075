// knit-rail model read bench
`timescale 1ns / 1ps

module knit_model_bench;

    // The sequencer's clock-to-output delay, as the co-simulation host gives it
    localparam realtime OUTPUT_DELAY = 0.5;
    localparam realtime PERIOD = 2.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        request = 1'b0;
    logic        write_enable = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] write_data = '0;
    logic        sleep_request = 1'b0;

    logic [15:0] sense, read_data;
    logic        ready, asleep;
    logic [3:0]  row, row_late;
    logic        rwl_en, wwl_en, pre_n, sae, sleep, wl_hold;
    logic        rwl_en_late, wwl_en_late, pre_n_late, sae_late, sleep_late, wl_hold_late;
    logic [15:0] wdata, wdata_late;
    int          failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    knit_sequencer sequencer (
        .CLK(clk), .RST_N(rst_n), .REQ(request), .WE(write_enable), .ADDR(address), .DIN(write_data),
        .SLEEP_REQ(sleep_request), .SENSE(sense), .DOUT(read_data), .READY(ready), .ASLEEP(asleep),
        .ROW(row), .RWL_EN(rwl_en), .WWL_EN(wwl_en), .PRE_N(pre_n), .SAE(sae), .WDATA(wdata),
        .SLEEP(sleep), .WL_HOLD(wl_hold)
    );

    // Delay the macro lines together
    always @(row or rwl_en or wwl_en or pre_n or sae or wdata or sleep or wl_hold)
        {row_late, rwl_en_late, wwl_en_late, pre_n_late, sae_late, wdata_late, sleep_late, wl_hold_late}
            <= #(OUTPUT_DELAY) {row, rwl_en, wwl_en, pre_n, sae, wdata, sleep, wl_hold};

    knit_rail_model macro (
        .ROW(row_late), .RWL_EN(rwl_en_late), .WWL_EN(wwl_en_late), .PRE_N(pre_n_late), .SAE(sae_late),
        .WDATA(wdata_late), .SLEEP(sleep_late), .WL_HOLD(wl_hold_late), .SENSE(sense)
    );

    // Hold REQ until an edge takes the access
    task automatic access(logic store, logic [3:0] target, logic [15:0] word);
        @(negedge clk);
        request = 1'b1;
        write_enable = store;
        address = target;
        write_data = word;
        do @(posedge clk); while (!ready);
        @(negedge clk);
        request = 1'b0;
    endtask

    task automatic check_read(logic [3:0] target, logic [15:0] expected);
        access(1'b0, target, '0);
        repeat (3) @(posedge clk);
        #(0.1);
        $display("bench: read row=%0d expected=%04h dout=%04h", target, expected, read_data);
        if (read_data !== expected) failures++;
    endtask

    // Write both values into rows whose addresses differ in every bit, then read them alternately
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        wait (ready === 1'b1);
        access(1'b1, 4'd5, 16'hFFFF);
        access(1'b1, 4'd10, 16'h0000);
        check_read(4'd5, 16'hFFFF);
        check_read(4'd10, 16'h0000);
        check_read(4'd5, 16'hFFFF);
        repeat (4) @(posedge clk);
        $display("bench: failures=%0d", failures);
        $finish;
    end

    initial begin
        #(1000);
        $fatal(1, "bench: the program did not finish in 1000 ns");
    end

endmodule

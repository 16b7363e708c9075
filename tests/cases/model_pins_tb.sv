// Model pin-level cases
`timescale 1ns / 1ps

module model_pins_tb;

    logic [3:0]  row = '0;
    logic        rwl_en = 1'b0, wwl_en = 1'b0, pre_n = 1'b0, sae = 1'b0;
    logic [15:0] wdata = '0;
    logic        sleep = 1'b1, wl_hold = 1'b1;
    logic [15:0] sense;
    int          failures = 0;

    knit_rail_model macro (
        .ROW(row), .RWL_EN(rwl_en), .WWL_EN(wwl_en), .PRE_N(pre_n), .SAE(sae), .WDATA(wdata),
        .SLEEP(sleep), .WL_HOLD(wl_hold), .SENSE(sense)
    );

    task automatic expect_sense(string name, logic [15:0] expected);
        if (sense === expected) begin
            $display("pins: %s passed, SENSE=%h", name, sense);
        end else begin
            $display("pins: %s FAILED, SENSE=%h, expected %h", name, sense, expected);
            failures++;
        end
    endtask

    // Run one write with precharge released, as the sequencer does, or held on
    task automatic write(logic [3:0] target, logic [15:0] word, real width_ns, bit released = 1'b1);
        row = target;
        wdata = word;
        pre_n = released;
        #2.5 wwl_en = 1'b1;
        #(width_ns) wwl_en = 1'b0;
        pre_n = 1'b0;
        #2.5;
    endtask

    // Run one read with the sequencer's phase timing
    task automatic read(logic [3:0] target);
        row = target;
        pre_n = 1'b1;
        rwl_en = 1'b1;
        #2.5 rwl_en = 1'b0;
        sae = 1'b1;
        #2.5 #2.5 sae = 1'b0;
        pre_n = 1'b0;
        #2.5;
    endtask

    initial begin
        #10 sleep = 1'b0;
        #5 wl_hold = 1'b0;
        #20;
        expect_sense("sense starts unknown", 16'hxxxx);

        write(4'd3, 16'hA5C3, 2.0);
        read(4'd3);
        expect_sense("write then read", 16'hA5C3);

        write(4'd4, 16'h5A3C, 2.0);
        read(4'd4);
        expect_sense("second word", 16'h5A3C);
        read(4'd3);
        expect_sense("first word kept", 16'hA5C3);

        write(4'd3, 16'h0F0F, 0.2);
        read(4'd3);
        expect_sense("short write pulse", 16'hxxxx);

        read(4'd4);
        expect_sense("other row intact", 16'h5A3C);

        write(4'd4, 16'hC3A5, 2.0, 1'b0);
        read(4'd4);
        expect_sense("write with precharge on", 16'hxxxx);
        write(4'd4, 16'h5A3C, 2.0);
        read(4'd4);
        expect_sense("row written again", 16'h5A3C);

        // Hold power-down, then read before and after VGND settles
        #5 wl_hold = 1'b1;
        sleep = 1'b1;
        #50;
        expect_sense("power-down holds SENSE", 16'h5A3C);
        sleep = 1'b0;
        #0.5 wl_hold = 1'b0;
        read(4'd4);
        expect_sense("read before VGND settles", 16'hxxxx);
        #20;
        read(4'd4);
        expect_sense("read after wake-up", 16'h5A3C);

        $display("pins: failures=%0d", failures);
        $finish;
    end

endmodule

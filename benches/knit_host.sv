// knit-rail co-simulation host

// Keep the host's time step at 100 ps. d_cosim cannot take back a co-simulated step when ngspice rejects an
// analog one, and Icarus reports every reversal longer than its time step as an error; the decks cap the
// analog step at 100 ps, so no reversal exceeds it.
`timescale 1ns / 100ps

// Choose the program at compile time with PROGRAM_MARCH, PROGRAM_CHECKER, PROGRAM_MISMATCH, PROGRAM_ACTIVE,
// PROGRAM_ENERGY, PROGRAM_SLEEP or PROGRAM_REFERENCE. The plusargs +hold1_ns=N, +hold2_ns=N and +idle_word=HEX override the parameters.
module knit_host #(
    // Launch the lines one 100 ps time step after the harness's copy of the routed clock tree and register
    // changes its output, because the host can see that change up to one step early. The harness simulates
    // the copy and the output cells at the corner.
    parameter realtime LAUNCH_GUARD = 0.1,
    parameter int HOLD1_NS = 60,
    parameter int HOLD2_NS = 40,
    parameter logic [15:0] IDLE_WORD = 16'h0000
) (
    // d_cosim lists the nodes of each vector from the MSB down
    input  logic [18:0] din,   // {SENSE[15:0], CLK, CLK_FREE, LAUNCH}
    output logic [26:0] dout   // {CLK_EN, SLEEP_N, WL_HOLD_N, SAE, PRE_N, WWL_EN, RWL_EN, ROW[3:0], WDATA[15:0]}
);

    localparam logic [15:0] EVEN_WORD = 16'h5555;
    localparam logic [15:0] ODD_WORD = 16'hAAAA;
    localparam int TAKE_LIMIT = 64;
    localparam int SLEEP_LIMIT = 16;

    logic        clk, clk_free, launch;
    logic [15:0] sense;

    logic        rst_n;
    logic        request = 1'b0;
    logic        write_enable = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] write_data = '0;
    logic        sleep_request = 1'b0;
    logic        clock_enable = 1'b0;

    logic [15:0] read_data;
    logic        ready, asleep;
    logic [3:0]  row;
    logic        rwl_en, wwl_en, pre_n, sae, sleep, wl_hold;
    logic [15:0] wdata;

    assign {sense, clk, clk_free, launch} = din;

    knit_sequencer sequencer (
        .CLK(clk), .RST_N(rst_n), .REQ(request), .WE(write_enable), .ADDR(address), .DIN(write_data),
        .SLEEP_REQ(sleep_request), .SENSE(sense), .DOUT(read_data), .READY(ready), .ASLEEP(asleep),
        .ROW(row), .RWL_EN(rwl_en), .WWL_EN(wwl_en), .PRE_N(pre_n), .SAE(sae), .WDATA(wdata),
        .SLEEP(sleep), .WL_HOLD(wl_hold)
    );

    // Launch the macro lines
    // SLEEP and WL_HOLD leave inverted, and the harness turns them back with inverters. d_cosim holds every
    // output low until it sees a change, also through the operating point, so the inverted pair puts the macro
    // in power-down from the start and the operating point finds VGND at its settled level.
    localparam logic [25:0] POWER_DOWN_LINES = 26'h0000000;

    logic [25:0] lines, delayed_lines;

    assign lines = {~sleep, ~wl_hold, sae, pre_n, wwl_en, rwl_en, row, wdata};

    initial delayed_lines = POWER_DOWN_LINES;

    always @(launch) delayed_lines <= #(LAUNCH_GUARD) lines;

    // Pass the changes of an asserted reset as well, since no clock edge carries them
    always @(lines) if (!rst_n) delayed_lines <= #(LAUNCH_GUARD) lines;

    assign dout = {clock_enable, delayed_lines};

    // Open the log
    int log_file;
    int hold1_ns = HOLD1_NS;
    int hold2_ns = HOLD2_NS;
    logic [15:0] idle_word = IDLE_WORD;

    function automatic longint picoseconds(realtime moment);
        return longint'(moment * 1000.0);
    endfunction

    initial begin
        log_file = $fopen("host.log", "w");
        if (log_file == 0) $fatal(1, "cannot open host.log");
        void'($value$plusargs("hold1_ns=%d", hold1_ns));
        void'($value$plusargs("hold2_ns=%d", hold2_ns));
        void'($value$plusargs("idle_word=%h", idle_word));
    end

    // Follow the accesses at each clock edge
    // host.log holds one event a line, with times in ps:
    //   write <phase-1 edge> <row> <data hex>
    //   read <phase-1 edge> <row> <expected hex> <DOUT hex> <group>
    //   wake <edge that samples SLEEP_REQ low>
    //   sleep <edge that enters power-down>
    //   end <time>
    // A read is logged at the edge that ends its phase 4, while DOUT holds it. Its expected word is what the
    // program last wrote to the row, or else the word that the deck's initial conditions hold there (the
    // inverse checkerboard for the checker, IDLE_WORD on row 6 for the mismatch bench, the checkerboard otherwise).
    logic [15:0] memory [16];
    logic [15:0] pending_word;
    string       pending_group = "pattern";
    int          accepted = 0;
    int          age = -1;
    realtime     edge_time = 0.0;
    realtime     start_time;
    logic        active_write;
    logic [3:0]  active_row;
    logic [15:0] active_word;
    string       active_group;

    always @(posedge clk) begin
        edge_time = $realtime;
        if (age >= 0) age = age + 1;
        if (age == 4) begin
            if (!active_write) begin
                $fdisplay(log_file, "read %0d %0d %04h %04h %s", picoseconds(start_time), active_row, active_word,
                          read_data, active_group);
                $fflush(log_file);
            end
            age = -1;
        end
        if (request && ready) begin
            start_time = $realtime;
            active_write = write_enable;
            active_row = address;
            active_word = pending_word;
            active_group = pending_group;
            age = 0;
            accepted = accepted + 1;
            if (write_enable) begin
                $fdisplay(log_file, "write %0d %0d %04h", picoseconds(start_time), address, write_data);
                $fflush(log_file);
            end
        end
    end

    // Log power-down and wake-up edges
    always @(negedge asleep) begin
        $fdisplay(log_file, "wake %0d", picoseconds(edge_time));
        $fflush(log_file);
    end

    always @(posedge asleep) if (rst_n === 1'b1) begin
        $fdisplay(log_file, "sleep %0d", picoseconds(edge_time));
        $fflush(log_file);
    end

    // Host steps, each starting on a falling CLK_FREE edge
    task automatic periods(int count);
        repeat (count) @(negedge clk_free);
    endtask

    task automatic finish();
        periods(4);
        $fdisplay(log_file, "end %0d", picoseconds($realtime));
        $fflush(log_file);
    endtask

    // Hold REQ until an edge takes the access, and drop it at the next falling edge.
    // A following access raises REQ again before the edge that ends phase 4, so accesses run back to back.
    task automatic access(logic store, logic [3:0] target, logic [15:0] word, string group = "pattern");
        int previous = accepted;
        @(negedge clk_free);
        request = 1'b1;
        write_enable = store;
        address = target;
        write_data = word;
        pending_word = store ? word : memory[target];
        pending_group = group;
        for (int count = 0; count < TAKE_LIMIT && accepted == previous; count++) @(negedge clk_free);
        if (accepted == previous) $fatal(1, "the access to row %0d was not taken in %0d periods", target, TAKE_LIMIT);
        request = 1'b0;
        if (store) memory[target] = word;
    endtask

    task automatic read_row(logic [3:0] target, string group = "pattern");
        access(1'b0, target, 16'h0000, group);
    endtask

    task automatic write_row(logic [3:0] target, logic [15:0] word);
        access(1'b1, target, word);
    endtask

    function automatic logic [15:0] checkerboard(logic [3:0] target, logic inverse);
        return (target[0] ^ inverse) ? ODD_WORD : EVEN_WORD;
    endfunction

    task automatic write_rows(logic inverse);
        for (int target = 0; target < 16; target++) write_row(target, checkerboard(target, inverse));
    endtask

    task automatic read_rows(string group = "pattern");
        for (int target = 0; target < 16; target++) read_row(target, group);
    endtask

    // Start the clock under reset, then release it, so that the wake-up runs
    task automatic wake_from_reset();
        @(negedge clk_free);
        clock_enable = 1'b1;
        periods(2);
        rst_n = 1'b1;
    endtask

    // Enter power-down, stop CLK for a hold, then restart it and wake
    task automatic power_down(int hold_ns);
        @(negedge clk_free);
        sleep_request = 1'b1;
        for (int count = 0; count < SLEEP_LIMIT && !asleep; count++) @(negedge clk_free);
        if (!asleep) $fatal(1, "ASLEEP did not rise in %0d periods", SLEEP_LIMIT);
        clock_enable = 1'b0;
        #(hold_ns);
        @(negedge clk_free);
        clock_enable = 1'b1;
        @(negedge clk_free);
        sleep_request = 1'b0;
    endtask

    // Run the program
    initial begin
        for (int target = 0; target < 16; target++) memory[target] = checkerboard(target, 1'b0);

        // Assert reset after every process waits on its edges, so the sequencer sees the falling edge.
        #0 rst_n = 1'b0;

`ifdef PROGRAM_MARCH
        wake_from_reset();
        write_rows(1'b0);
        read_rows();
        write_rows(1'b1);
        read_rows();
`elsif PROGRAM_CHECKER
        for (int target = 0; target < 16; target++) memory[target] = checkerboard(target, 1'b1);
        #(hold1_ns);
        @(negedge clk_free);
        clock_enable = 1'b1;
        rst_n = 1'b1;
        read_rows("retention");
        write_rows(1'b0);

        // Start the pattern reads on row 15, whose word differs from the last retention read of row 15's inverse
        read_row(15);
        for (int target = 0; target < 15; target++) read_row(target);

        // Row 14 stays addressed through power-down with WBL parked at 0. The first read after wake-up is row 15,
        // so every bit must change, and the read of row 14 shows any write at wake-up.
        power_down(hold2_ns);
        read_row(15, "retention");
        read_row(14, "retention");
`elsif PROGRAM_MISMATCH
        memory[6] = idle_word;
        wake_from_reset();
        write_row(5, 16'hFFFF);
        read_row(5);
        // Read row 6 just before the second write, so that the write follows a read of another row
        read_row(6, "idle");
        write_row(5, 16'h0000);
        read_row(5);
`elsif PROGRAM_ACTIVE
        wake_from_reset();
        for (int target = 0; target < 4; target++) begin
            write_row(target, checkerboard(target, 1'b0));
            read_row(target);
        end
`elsif PROGRAM_ENERGY
        // Write the rows first, because the energy deck sets no initial conditions
        wake_from_reset();
        for (int target = 0; target < 4; target++) write_row(target, checkerboard(target, 1'b0));
        for (int target = 0; target < 4; target++) read_row(target);
`elsif PROGRAM_REFERENCE
        // Write both values into rows whose addresses differ in every bit, then read them alternately, so that
        // every read moves all four address lines and the second and third reads change every SENSE bit.
        wake_from_reset();
        write_row(5, 16'hFFFF);
        write_row(10, 16'h0000);
        read_row(5);
        read_row(10);
        read_row(5);
`elsif PROGRAM_SLEEP
        // Hold power-down under reset, where WDATA is parked as on every power-down entry
        #(hold1_ns);
`else
        $fatal(1, "no host program was chosen at compile time");
`endif

        finish();
    end

endmodule

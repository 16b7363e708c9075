// knit-rail real-number model
`timescale 1ns / 1ps

module knit_rail_model (
    input  logic [3:0]  ROW,
    input  logic        RWL_EN, WWL_EN, PRE_N, SAE,
    input  logic [15:0] WDATA,
    input  logic        SLEEP, WL_HOLD,
    output logic [15:0] SENSE
);

    // Timing in ns, currents in uA, capacitances in fF, levels in V or mV. The defaults are the fit at tt on
    // the extracted column; +model_params=FILE replaces them with the fit of another corner.
    real launch_ns = 0.421;         // read clock edge to the control lines at this model's inputs
    real wl_delay_ns = 0.411;       // RWL_EN rise to RWL at 50%
    real wl_fall_ns = 0.801;        // RWL_EN fall to RWL at 50%
    real sae_delay_ns = 0.145;      // SAE here to SAE at 50% at the latches
    real i_stack_rbl_ua = 8.86;     // read stack current into RBL, stored 0
    real i_stack_rblb_ua = 8.37;    // read stack current into RBLB, stored 1
    real c_rbl_ff = 34.0;           // RBL as the stack sees it, the coupled latch input included
    real c_rblb_ff = 42.4;
    real c_couple_ff = 19.9;        // MIM coupling capacitor
    real c_in_ff = 13.2;            // latch input, the reset devices and wiring included
    real vp1_v = 0.80;
    real vp2_v = 0.60;
    real latch_t0_ns = 0.134;       // latch delay at latch_ref_mv
    real latch_tau_ns = 0.0087;     // growth of the latch delay with ln(latch_ref_mv / split)
    real latch_ref_mv = 100.0;
    real min_split_mv = 30.0;       // four-sigma offset of the input pair
    real sr_one_ns = 0.125;         // SET_N fall to SENSE rising through 50%
    real sr_zero_ns = 0.161;        // RESET_N fall to SENSE falling through 50%, two NAND stages
    real write_ns = 0.430;          // WWL_EN rise to the flipped cell
    real wake_settle_ns = 0.335;    // SLEEP fall to VGND below 50 mV

    logic [15:0] memory [16];
    logic        report;

    // Load fitted parameters
    // Names are held as right-justified character vectors, because Icarus scans %s into a string variable as empty.
    localparam int NAME_BITS = 8 * 32;

    function automatic bit assign_parameter(logic [NAME_BITS-1:0] name, real value);
        case (name)
            "launch_ns":       launch_ns = value;
            "wl_delay_ns":     wl_delay_ns = value;
            "wl_fall_ns":      wl_fall_ns = value;
            "sae_delay_ns":    sae_delay_ns = value;
            "i_stack_rbl_ua":  i_stack_rbl_ua = value;
            "i_stack_rblb_ua": i_stack_rblb_ua = value;
            "c_rbl_ff":        c_rbl_ff = value;
            "c_rblb_ff":       c_rblb_ff = value;
            "c_couple_ff":     c_couple_ff = value;
            "c_in_ff":         c_in_ff = value;
            "vp1_v":           vp1_v = value;
            "vp2_v":           vp2_v = value;
            "latch_t0_ns":     latch_t0_ns = value;
            "latch_tau_ns":    latch_tau_ns = value;
            "latch_ref_mv":    latch_ref_mv = value;
            "min_split_mv":    min_split_mv = value;
            "sr_one_ns":       sr_one_ns = value;
            "sr_zero_ns":      sr_zero_ns = value;
            "write_ns":        write_ns = value;
            "wake_settle_ns":  wake_settle_ns = value;
            default:           return 1'b0;
        endcase
        return 1'b1;
    endfunction

    function automatic logic [7:0] first_character(logic [NAME_BITS-1:0] name);
        for (int index = NAME_BITS / 8 - 1; index >= 0; index--)
            if (name[8 * index +: 8] != 8'h00) return name[8 * index +: 8];
        return 8'h00;
    endfunction

    task automatic load_parameters(string path);
        int                   file, fields, number;
        logic [NAME_BITS-1:0] name, extra;
        logic [8*512-1:0]     line;
        real                  value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            name = '0;
            extra = '0;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name == '0 || first_character(name) == "#") continue;
            if (fields != 2) $fatal(1, "model: %s line %0d is not 'name value': %0s", path, number, line);
            if (!assign_parameter(name, value)) $fatal(1, "model: %s line %0d names no parameter: %0s", path, number, name);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        for (int row = 0; row < 16; row++) memory[row] = 'x;
        SENSE = 'x;
        report = $test$plusargs("model_report");
        if ($value$plusargs("model_params=%s", path)) load_parameters(path);
        if (report) $display("model: parameters launch_ns=%g wl_delay_ns=%g wl_fall_ns=%g sae_delay_ns=%g i_stack_rbl_ua=%g i_stack_rblb_ua=%g c_rbl_ff=%g c_rblb_ff=%g c_couple_ff=%g c_in_ff=%g latch_t0_ns=%g latch_tau_ns=%g latch_ref_mv=%g min_split_mv=%g sr_one_ns=%g sr_zero_ns=%g write_ns=%g wake_settle_ns=%g",
                             launch_ns, wl_delay_ns, wl_fall_ns, sae_delay_ns, i_stack_rbl_ua, i_stack_rblb_ua,
                             c_rbl_ff, c_rblb_ff, c_couple_ff, c_in_ff, latch_t0_ns, latch_tau_ns, latch_ref_mv,
                             min_split_mv, sr_one_ns, sr_zero_ns, write_ns, wake_settle_ns);
    end

    // Read equations
    // The stack removes I * t from the line, and the coupling divider passes a share of the step to the latch input.
    function automatic real bitline_step(real current_ua, real capacitance_ff, real precharge_v, real time_ns);
        real step;
        step = current_ua * time_ns / capacitance_ff;
        return step > precharge_v ? precharge_v : step;
    endfunction

    function automatic real latch_input_step(real bitline_v);
        return bitline_v * c_couple_ff / (c_couple_ff + c_in_ff);
    endfunction

    function automatic real latch_delay(real split_mv);
        return latch_t0_ns + latch_tau_ns * $ln(latch_ref_mv / split_mv);
    endfunction

    // Power state
    realtime wake_time = 0.0;

    always @(negedge SLEEP) wake_time = $realtime;

    function automatic bit awake();
        return SLEEP === 1'b0 && WL_HOLD === 1'b0;
    endfunction

    function automatic bit settled();
        return awake() && $realtime >= wake_time + wake_settle_ns;
    endfunction

    // Write port
    logic [3:0]  write_row;
    logic [15:0] write_word;
    bit          write_open = 1'b0;
    bit          write_done = 1'b0;
    int          write_count = 0;

    always @(posedge WWL_EN) begin
        write_row = ROW;
        write_word = WDATA;
        write_done = 1'b0;
        write_count++;
        // A write needs PRE_N high, because it foots the column's WBL pull-down
        if (!awake() || RWL_EN !== 1'b0 || PRE_N !== 1'b1 || $isunknown(ROW) || $isunknown(WDATA)) begin
            spoil_write(ROW);
        end else begin
            write_open = 1'b1;
            fork
                finish_write(write_count);
            join_none
        end
    end

    task automatic finish_write(int count);
        #(write_ns);
        if (write_open && count == write_count && WWL_EN === 1'b1 && PRE_N === 1'b1) begin
            memory[write_row] = write_word;
            write_done = 1'b1;
        end
    endtask

    // A write cut short or disturbed leaves its row unknown
    task automatic spoil_write(logic [3:0] row);
        write_open = 1'b0;
        if (!$isunknown(row)) memory[row] = 'x;
        else for (int index = 0; index < 16; index++) memory[index] = 'x;
    endtask

    always @(negedge WWL_EN) begin
        if (write_open && !write_done) spoil_write(write_row);
        write_open = 1'b0;
    end

    always @(ROW or WDATA) begin
        if (write_open && (ROW !== write_row || WDATA !== write_word)) begin
            spoil_write(write_row);
            spoil_write(ROW);
        end
    end

    always @(SLEEP or WL_HOLD) begin
        if (write_open && !awake()) spoil_write(write_row);
    end

    // Read port
    realtime rise_time, fall_time;
    logic [3:0] read_row;
    bit discharging = 1'b0;
    bit read_valid = 1'b0;
    bit enable_low = 1'b1;
    int read_count = 0;

    always @(posedge RWL_EN) begin
        rise_time = $realtime;
        read_row = ROW;
        enable_low = 1'b0;
        discharging = 1'b1;
        read_valid = awake() && PRE_N === 1'b1 && WWL_EN === 1'b0 && !$isunknown(ROW);
        if (!awake()) SENSE = 'x;
        if (WWL_EN !== 1'b0) begin
            spoil_write(ROW);
            SENSE = 'x;
        end
    end

    always @(negedge RWL_EN) begin
        fall_time = $realtime;
        enable_low = 1'b1;
    end

    // The sequencer moves ROW on the edge that raises RWL_EN, so only a later change spoils the read
    always @(ROW) begin
        if (RWL_EN === 1'b1 && $realtime == rise_time) read_row = ROW;
        else if (RWL_EN === 1'b1 && ROW !== read_row) read_valid = 1'b0;
    end

    always @(posedge WWL_EN) if (RWL_EN === 1'b1) read_valid = 1'b0;

    always @(negedge PRE_N) discharging = 1'b0;

    always @(RWL_EN or SAE) begin
        if (!awake() && (RWL_EN === 1'b1 || SAE === 1'b1)) SENSE = 'x;
    end

    always @(posedge SAE) begin
        real stop_ns, time_ns, one_mv, zero_mv, one_ns, zero_ns;
        bit  valid;
        read_count++;
        valid = read_valid && discharging && settled() && PRE_N === 1'b1;

        // Discharge from RWL at the cells until SAE reaches the latches or RWL falls
        stop_ns = $realtime + sae_delay_ns;
        if (enable_low && fall_time >= rise_time && fall_time + wl_fall_ns < stop_ns) stop_ns = fall_time + wl_fall_ns;
        time_ns = stop_ns - (rise_time + wl_delay_ns);
        if (time_ns < 0.0) time_ns = 0.0;
        one_mv = 1e3 * latch_input_step(bitline_step(i_stack_rblb_ua, c_rblb_ff, vp2_v, time_ns));
        zero_mv = 1e3 * latch_input_step(bitline_step(i_stack_rbl_ua, c_rbl_ff, vp1_v, time_ns));

        one_ns = sae_delay_ns + sr_one_ns + (one_mv > 0.0 ? latch_delay(one_mv) : 0.0);
        zero_ns = sae_delay_ns + sr_zero_ns + (zero_mv > 0.0 ? latch_delay(zero_mv) : 0.0);
        if (report) $display("model: read row=%0d start_ns=%.4f discharge_ns=%.4f split_one_mv=%.2f split_zero_mv=%.2f access_one_ns=%.4f access_zero_ns=%.4f valid=%0d",
                             read_row, rise_time - launch_ns, time_ns, one_mv, zero_mv,
                             launch_ns + $realtime - rise_time + one_ns, launch_ns + $realtime - rise_time + zero_ns, valid);

        if (!valid) begin
            SENSE = 'x;
        end else begin
            fork
                resolve(read_count, 1'b1, one_mv, one_ns);
                resolve(read_count, 1'b0, zero_mv, zero_ns);
            join_none
        end
        discharging = 1'b0;
    end

    // Settle the bits that hold one stored value, after the latch and SR delays
    task automatic resolve(int count, logic value, real split_mv, real delay_ns);
        logic [15:0] word;
        word = memory[read_row];
        if (split_mv < min_split_mv) begin
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (word[bit_index] !== ~value) SENSE[bit_index] = 1'bx;
            return;
        end
        #(delay_ns);
        if (count != read_count) return;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (word[bit_index] === value) SENSE[bit_index] = value;
            else if (word[bit_index] !== ~value) SENSE[bit_index] = 1'bx;
    endtask

endmodule

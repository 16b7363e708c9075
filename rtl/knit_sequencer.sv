// knit-rail access sequencer

module knit_sequencer #(
    parameter int WAKE_CYCLES = 6
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        REQ,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    input  logic        SLEEP_REQ,
    input  logic [15:0] SENSE,
    output logic [15:0] DOUT,
    output logic        READY,
    output logic        ASLEEP,
    output logic [3:0]  ROW,
    output logic        RWL_EN,
    output logic        WWL_EN,
    output logic        PRE_N,
    output logic        SAE,
    output logic [15:0] WDATA,
    output logic        SLEEP,
    output logic        WL_HOLD
);

    localparam int HOLD_CYCLES = 2;
    localparam int COUNT_BITS = $clog2(WAKE_CYCLES + 1);

    // Refuse a wake-up that would raise READY before WL_HOLD falls
    if (WAKE_CYCLES <= HOLD_CYCLES) begin : wake_check
        $error("WAKE_CYCLES must be larger than the two periods that WL_HOLD stays high");
    end

    typedef enum logic [2:0] {
        POWER_DOWN,
        WAKING,
        IDLE,
        PHASE1,
        PHASE2,
        PHASE3,
        PHASE4
    } state_t;

    state_t                state;
    logic                  writing;
    logic [COUNT_BITS-1:0] wake_count;
    logic [1:0]            reset_sync;
    logic                  reset_n;

    // Synchronise the reset release
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Step the phases
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state      <= POWER_DOWN;
            writing    <= 1'b0;
            wake_count <= '0;
            ROW        <= '0;
            WDATA      <= '0;
            DOUT       <= '0;
            PRE_N      <= 1'b0;
            RWL_EN     <= 1'b0;
            WWL_EN     <= 1'b0;
            SAE        <= 1'b0;
            SLEEP      <= 1'b1;
            WL_HOLD    <= 1'b1;
            ASLEEP     <= 1'b1;
            READY      <= 1'b0;
        end else begin
            case (state)
                POWER_DOWN: begin
                    if (!SLEEP_REQ) begin
                        state      <= WAKING;
                        wake_count <= '0;
                        SLEEP      <= 1'b0;
                        ASLEEP     <= 1'b0;
                    end
                end

                WAKING: begin
                    wake_count <= wake_count + 1'b1;
                    if (wake_count == COUNT_BITS'(HOLD_CYCLES - 1)) WL_HOLD <= 1'b0;
                    if (wake_count == COUNT_BITS'(WAKE_CYCLES - 1)) begin
                        state <= IDLE;
                        READY <= 1'b1;
                    end
                end

                // The edge that ends phase 4 samples REQ like an idle edge, so accesses run back to back.
                IDLE, PHASE4: begin
                    if (REQ) begin
                        state   <= PHASE1;
                        writing <= WE;
                        ROW     <= ADDR;
                        READY   <= 1'b0;
                        if (WE) begin
                            // Release precharge for a write too, because the column's WBL pull-down is footed by PRE_N
                            WDATA <= DIN;
                            PRE_N <= 1'b1;
                        end else begin
                            PRE_N  <= 1'b1;
                            RWL_EN <= 1'b1;
                        end
                    end else if (SLEEP_REQ) begin
                        // Clear WDATA, so that WBL floats with the write driver off. A high WBL leaks through every access device holding 0.
                        state   <= POWER_DOWN;
                        WDATA   <= '0;
                        SLEEP   <= 1'b1;
                        WL_HOLD <= 1'b1;
                        ASLEEP  <= 1'b1;
                        READY   <= 1'b0;
                    end else begin
                        state <= IDLE;
                        READY <= 1'b1;
                    end
                end

                PHASE1: begin
                    state <= PHASE2;
                    if (!writing) begin
                        RWL_EN <= 1'b0;
                        SAE    <= 1'b1;
                    end
                end

                PHASE2: begin
                    state <= PHASE3;
                    if (writing) WWL_EN <= 1'b1;
                end

                // Capture DOUT at the end of phase 3, 7.5 ns after the read edge, for 2.5 ns of margin on a 5 ns access.
                PHASE3: begin
                    state  <= PHASE4;
                    READY  <= 1'b1;
                    WWL_EN <= 1'b0;
                    PRE_N  <= 1'b0;
                    if (!writing) begin
                        DOUT  <= SENSE;
                        SAE   <= 1'b0;
                    end
                end

                default: state <= POWER_DOWN;
            endcase
        end
    end

endmodule

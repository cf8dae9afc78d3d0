`timescale 1ns/1ps

// Sequencer, range latch, time counter and code capture for the DIDTRA row of four cells.
module didtra_control (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        START,
    input  logic        FINE_REQ,
    input  logic        ENABLE,
    input  logic [3:0]  FIRED,
    output logic        PRE,
    output logic        SE,
    output logic        TRACK,
    output logic        FINE,
    output logic        EN,
    output logic [11:0] CODE0,
    output logic [11:0] CODE1,
    output logic [11:0] CODE2,
    output logic [11:0] CODE3,
    output logic [3:0]  OVERFLOW,
    output logic        BUSY,
    output logic        DONE
);

    // PARAMETERS
    localparam int RESET_CLOCKS     = 10;
    localparam int PRECHARGE_CLOCKS = 39;
    localparam int ISOLATE_CLOCKS   = 1;
    localparam int SETTLE_CLOCKS    = 10;
    localparam int TRANSFER_CLOCKS  = 40;
    localparam int CODE_MAX         = 4095;

    // OUT rising before counter edge n is held by the external flop at edge n,
    // crosses the two synchroniser flops at edges n+1 and n+2 and is captured
    // at edge n+3, so LATENCY is the external flop plus the two synchroniser flops.
    localparam int LATENCY = 3;

    localparam int WINDOW_END = CODE_MAX + LATENCY;

    typedef enum logic [2:0] {
        PHASE_IDLE,
        PHASE_RESET,
        PHASE_PRECHARGE,
        PHASE_ISOLATE,
        PHASE_SETTLE,
        PHASE_TRANSFER,
        PHASE_CONVERT
    } phase_t;

    phase_t      phase, phase_next;
    logic [5:0]  phase_count, phase_count_next;
    logic [12:0] count, count_next;
    logic [3:0]  fired_meta, fired_sync;
    logic [3:0]  seen, seen_next;
    logic [11:0] code [4];
    logic [11:0] code_next [4];
    logic [3:0]  overflow_next;
    logic        enable_last, enable_fall;
    logic        counting, capture_open, window_close, finish;

    // SYNCHRONISERS
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            fired_meta <= '0;
            fired_sync <= '0;
        end else begin
            fired_meta <= FIRED;
            fired_sync <= fired_meta;
        end
    end

    // ENABLE FALL
    // End the conversion at once when ENABLE falls while busy, since a cell cut in
    // mid-conversion would give a wrong code with no flag.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) enable_last <= 1'b0;
        else        enable_last <= ENABLE;
    end

    assign enable_fall = (phase != PHASE_IDLE) && enable_last && !ENABLE;

    // CODE CAPTURE
    // Codes are taken against count_next, the value the counter reaches at this edge.
    // With EN low the cells are off, so FIRED is ignored and every code ends at 4095 with overflow.
    assign counting     = (phase == PHASE_SETTLE) || (phase == PHASE_TRANSFER)
                       || (phase == PHASE_CONVERT);
    assign count_next   = counting ? count + 13'd1 : '0;
    assign capture_open = counting && EN && (count_next >= 13'(LATENCY));
    assign window_close = counting && (count_next == 13'(WINDOW_END));

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            seen_next[i] = seen[i];
            code_next[i] = code[i];
            overflow_next[i] = OVERFLOW[i];
            if (capture_open && fired_sync[i] && !seen[i]) begin
                seen_next[i] = 1'b1;
                code_next[i] = 12'(count_next - 13'(LATENCY));
            end
            if ((window_close && !seen_next[i]) || enable_fall) begin
                code_next[i] = 12'(CODE_MAX);
                overflow_next[i] = 1'b1;
            end
        end
    end

    assign finish = enable_fall || (counting && (window_close || (seen_next == 4'b1111)));

    // PHASE SEQUENCE
    // From SETTLE on, count is the time counter, 0 at the edge where SE falls.
    always_comb begin
        phase_next = phase;
        phase_count_next = phase_count + 6'd1;
        case (phase)
            PHASE_IDLE: begin
                phase_count_next = '0;
                if (START) phase_next = PHASE_RESET;
            end
            PHASE_RESET: begin
                if (phase_count == 6'(RESET_CLOCKS - 1)) begin
                    phase_next = PHASE_PRECHARGE;
                    phase_count_next = '0;
                end
            end
            PHASE_PRECHARGE: begin
                if (phase_count == 6'(PRECHARGE_CLOCKS - 1)) begin
                    phase_next = PHASE_ISOLATE;
                    phase_count_next = '0;
                end
            end
            PHASE_ISOLATE: begin
                if (phase_count == 6'(ISOLATE_CLOCKS - 1)) begin
                    phase_next = PHASE_SETTLE;
                    phase_count_next = '0;
                end
            end
            PHASE_SETTLE: begin
                phase_count_next = '0;
                if (count_next == 13'(SETTLE_CLOCKS)) phase_next = PHASE_TRANSFER;
                if (finish) phase_next = PHASE_IDLE;
            end
            PHASE_TRANSFER: begin
                phase_count_next = '0;
                if (count_next == 13'(SETTLE_CLOCKS + TRANSFER_CLOCKS)) phase_next = PHASE_CONVERT;
                if (finish) phase_next = PHASE_IDLE;
            end
            PHASE_CONVERT: begin
                phase_count_next = '0;
                if (finish) phase_next = PHASE_IDLE;
            end
            default: phase_next = PHASE_IDLE;
        endcase

        if (enable_fall) begin
            phase_next = PHASE_IDLE;
            phase_count_next = '0;
        end
    end

    // STATE AND OUTPUT REGISTERS
    // Phase lines decode phase_next, so each comes straight from a register. Their code
    // {PRE, SE, TRACK} steps through 100, 110, 111, 101, 001 and 000, one line at each boundary.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            phase       <= PHASE_IDLE;
            phase_count <= '0;
            count       <= '0;
            PRE         <= 1'b1;
            SE          <= 1'b0;
            TRACK       <= 1'b0;
            FINE        <= 1'b0;
            EN          <= 1'b0;
            BUSY        <= 1'b0;
            DONE        <= 1'b0;
            seen        <= '0;
            OVERFLOW    <= '0;
            for (int i = 0; i < 4; i++) code[i] <= '0;
        end else begin
            phase       <= phase_next;
            phase_count <= phase_count_next;
            count       <= count_next;
            PRE         <= (phase_next == PHASE_IDLE) || (phase_next == PHASE_RESET)
                        || (phase_next == PHASE_PRECHARGE) || (phase_next == PHASE_ISOLATE)
                        || (phase_next == PHASE_SETTLE);
            SE          <= (phase_next == PHASE_PRECHARGE) || (phase_next == PHASE_ISOLATE);
            TRACK       <= (phase_next == PHASE_ISOLATE) || (phase_next == PHASE_SETTLE)
                        || (phase_next == PHASE_TRANSFER);
            BUSY        <= (phase_next != PHASE_IDLE);

            // Keep EN low in idle, so the row sits in RESET with every static path cut until
            // START loads ENABLE.
            if (phase == PHASE_IDLE && START) begin
                FINE     <= FINE_REQ;
                EN       <= ENABLE;
                DONE     <= 1'b0;
                seen     <= '0;
                OVERFLOW <= '0;
                for (int i = 0; i < 4; i++) code[i] <= '0;
            end else begin
                if (phase_next == PHASE_IDLE) EN <= 1'b0;
                if (finish) DONE <= 1'b1;
                seen     <= seen_next;
                OVERFLOW <= overflow_next;
                for (int i = 0; i < 4; i++) code[i] <= code_next[i];
            end
        end
    end

    assign CODE0 = code[0];
    assign CODE1 = code[1];
    assign CODE2 = code[2];
    assign CODE3 = code[3];

endmodule

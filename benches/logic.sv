`timescale 1ns/1ps
`include "didtra_cell_tt.svh"

// Self-checking bench for the controller with four real-number cells, their external flops and VDDV.
module didtra_logic_tb;

    localparam real PERIOD     = 50.0;
    localparam int  CODE_MAX   = 4095;
    localparam int  WINDOW_END = 4098;

    logic        CLK = 1'b0;
    logic        RST_N;
    logic        START = 1'b0;
    logic        FINE_REQ = 1'b0;
    logic        ENABLE = 1'b1;
    logic [3:0]  OUT, FIRED;
    logic        PRE, SE, TRACK, FINE, EN, BUSY, DONE;
    logic [11:0] CODE0, CODE1, CODE2, CODE3;
    logic [3:0]  OVERFLOW;
    logic [11:0] code [4];

    real  cf [4] = '{15.0, 22.0, 40.0, 80.0};
    real  kick [4];
    real  vddv;
    logic [3:0] stuck = 4'b0000;  // cells whose output the bench holds low, as an open OUT would

    // Codes of each conversion that a later one is compared with
    typedef enum int {FAST, FINE_RANGE, AGAIN, FLAT, RIDGE, OVERFLOWED} run_t;
    int codes [6][4];

    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;

    // DESIGN
    didtra_control control (
        .CLK(CLK), .RST_N(RST_N), .START(START), .FINE_REQ(FINE_REQ), .ENABLE(ENABLE),
        .FIRED(FIRED), .PRE(PRE), .SE(SE), .TRACK(TRACK), .FINE(FINE), .EN(EN),
        .CODE0(CODE0), .CODE1(CODE1), .CODE2(CODE2), .CODE3(CODE3),
        .OVERFLOW(OVERFLOW), .BUSY(BUSY), .DONE(DONE)
    );

    for (genvar i = 0; i < 4; i++) begin : cells
        didtra_cell_model #(`DIDTRA_CELL_PARAMETERS) model (
            .PRE(PRE), .SE(SE), .TRACK(TRACK), .FINE(FINE), .EN(EN),
            .CF(cf[i]), .VDDV(vddv), .KICK(kick[i]), .OUT(OUT[i])
        );
    end

    assign vddv = kick[0] + kick[1] + kick[2] + kick[3];

    assign code[0] = CODE0;
    assign code[1] = CODE1;
    assign code[2] = CODE2;
    assign code[3] = CODE3;

    always #(PERIOD / 2) CLK = ~CLK;

    // EXTERNAL FLOPS
    always_ff @(posedge CLK) FIRED <= OUT & ~stuck;

    // TS OF EACH CELL
    real t_sense_end;
    real t_fired [4];
    int  rises_after_enable [4];
    real t_enable_fall = -1.0;

    always @(negedge SE) if (BUSY === 1'b1) t_sense_end = $realtime;

    for (genvar i = 0; i < 4; i++) begin : monitors
        always @(posedge OUT[i]) begin
            t_fired[i] = $realtime;
            if (t_enable_fall >= 0.0) rises_after_enable[i]++;
        end
    end

    // CHECK HELPERS
    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // FIRED is left out: the row's flops have no reset, and the controller synchronises them.
    function automatic int unknown_outputs;
        logic [58:0] outputs;
        int count = 0;
        outputs = {PRE, SE, TRACK, FINE, EN, BUSY, DONE, OVERFLOW, CODE0, CODE1, CODE2, CODE3, OUT};
        for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) count++;
        for (int i = 0; i < 4; i++) if (kick[i] != kick[i]) count++;
        return count;
    endfunction

    task automatic count_unknowns(input string when);
        int count;
        count = unknown_outputs();
        reset_unknowns += count;
        check(count == 0, $sformatf("%0d unknown outputs %s", count, when));
    endtask

    // PHASE CODE
    // At each clock edge with EN high on both sides, {PRE, SE, TRACK} keeps its code or takes the next
    // one of the conversion's sequence, which changes one line. An edge that ends a conversion or
    // returns the lines to the idle code leaves EN low.
    localparam logic [2:0] IDLE_CODE = 3'b100;
    localparam string      SEQUENCE = "100 110 111 101 001 000";

    logic [2:0] phase_codes [6] = '{3'b100, 3'b110, 3'b111, 3'b101, 3'b001, 3'b000};
    logic [2:0] codes_seen [$];  // codes with EN high in this conversion

    function automatic logic [2:0] next_code(input logic [2:0] lines);
        next_code = 3'bxxx;
        for (int i = 0; i < 5; i++) if (lines === phase_codes[i]) next_code = phase_codes[i + 1];
    endfunction

    function automatic string codes_text;
        codes_text = "";
        foreach (codes_seen[i]) codes_text = {codes_text, (i == 0) ? "" : " ", $sformatf("%b", codes_seen[i])};
    endfunction

    always @(posedge CLK) begin : phase_code
        logic [2:0] lines_before, lines_after, changed;
        logic       en_before, busy_before;
        lines_before = {PRE, SE, TRACK};
        en_before = EN;
        busy_before = BUSY;
        #1;
        lines_after = {PRE, SE, TRACK};

        // Count the changed lines in a variable: Icarus miscounts $countones of an expression.
        changed = lines_after ^ lines_before;
        if (en_before === 1'b1 && EN === 1'b1 && lines_after !== lines_before) begin
            check($countones(changed) == 1,
                  $sformatf("phase code: %b to %b with EN high changes more than one line", lines_before, lines_after));
            check(lines_after === next_code(lines_before),
                  $sformatf("phase code: %b to %b with EN high is out of sequence", lines_before, lines_after));
        end
        if ((busy_before === 1'b1 && BUSY === 1'b0) || (lines_before !== IDLE_CODE && lines_after === IDLE_CODE))
            check(EN === 1'b0, $sformatf("phase code: %b to %b with EN %b after the edge", lines_before, lines_after, EN));
        if (EN === 1'b1 && (codes_seen.size() == 0 || codes_seen[codes_seen.size() - 1] !== lines_after))
            codes_seen.push_back(lines_after);
    end

    // Drive inputs on the falling edge, away from the sampling edge
    task automatic start_conversion(input bit fine_request);
        @(negedge CLK);
        FINE_REQ = fine_request;
        START = 1'b1;
        codes_seen.delete();
        @(negedge CLK);
        START = 1'b0;
        for (int i = 0; i < 4; i++) t_fired[i] = -1.0;
    endtask

    task automatic wait_done(input string name);
        fork
            begin : limit
                repeat (WINDOW_END + 200) @(posedge CLK);
            end
            @(posedge DONE);
        join_any
        disable fork;
        check(DONE === 1'b1, {name, ": DONE within the window"});
        @(negedge CLK);
    endtask

    // A fired cell's code is the clock edge that first follows its OUT edge, counted from SE falling.
    task automatic check_conversion(input string name, input bit fine_range);
        int expected;
        bit late;
        check(FINE === fine_range, $sformatf("%s: FINE is %b", name, FINE));
        for (int i = 0; i < 4; i++) begin
            if (stuck[i]) begin
                check(code[i] == CODE_MAX && OVERFLOW[i] === 1'b1,
                      $sformatf("%s: cell %0d held low reads %0d, overflow %b", name, i, code[i], OVERFLOW[i]));
            end else begin
                check(t_fired[i] > t_sense_end, $sformatf("%s: cell %0d fired", name, i));
                expected = $ceil((t_fired[i] - t_sense_end) / PERIOD);
                late = expected > CODE_MAX;
                if (late) expected = CODE_MAX;
                check(code[i] == expected && OVERFLOW[i] === late,
                      $sformatf("%s: cell %0d code %0d, overflow %b, Ts %.1f ns gives %0d",
                                name, i, code[i], OVERFLOW[i], t_fired[i] - t_sense_end, expected));
            end
        end
    endtask

    task automatic convert(input string name, input bit fine_range, input int run);
        start_conversion(fine_range);
        wait_done(name);
        check(codes_text() == SEQUENCE, $sformatf("%s: codes with EN high %s", name, codes_text()));
        check_conversion(name, fine_range);
        for (int i = 0; i < 4; i++) codes[run][i] = code[i];
        wait_idle(name);
    endtask

    task automatic wait_idle(input string name);
        repeat (3) @(negedge CLK);
        check(BUSY === 1'b0 && EN === 1'b0 && PRE === 1'b1 && OUT === 4'b0000,
              $sformatf("%s: idle with EN low and every OUT low", name));
    endtask

    // ENABLE falls on the falling edge the given clocks after START, or rises there
    // in a conversion started with ENABLE low. The lines are then in phase last_phase.
    task automatic enable_case(input string name, input bit rising, input int clocks, input int last_phase);
        string seen, expected, sequence_text;

        // Copy SEQUENCE into a variable, since Icarus has no string methods on a parameter
        sequence_text = SEQUENCE;
        for (int i = 0; i < 4; i++) rises_after_enable[i] = 0;
        ENABLE = rising ? 1'b0 : 1'b1;
        start_conversion(1'b0);
        repeat (clocks) @(negedge CLK);
        ENABLE = rising;
        t_enable_fall = rising ? -1.0 : $realtime;
        wait_done(name);
        for (int i = 0; i < 4; i++) begin
            check(code[i] == CODE_MAX, $sformatf("%s: cell %0d code %0d", name, i, code[i]));
            if (!rising) check(rises_after_enable[i] == 0,
                               $sformatf("%s: cell %0d fired after ENABLE fell", name, i));
        end
        check(OVERFLOW === 4'b1111, $sformatf("%s: overflow %b", name, OVERFLOW));
        seen = codes_text();
        expected = "";
        if (!rising) expected = sequence_text.substr(0, 4 * last_phase + 2);
        check(seen == expected, $sformatf("%s: codes with EN high %s, expected %s", name, seen, expected));
        check(!rising || OUT === 4'b0000, $sformatf("%s: no cell fired with EN low", name));
        t_enable_fall = -1.0;
        ENABLE = 1'b1;
        wait_idle(name);
    endtask

    // SEQUENCE
    string phase_names [6] = '{"RESET", "PRECHARGE", "ISOLATE", "SETTLE", "TRANSFER", "CONVERT"};
    int    phase_clocks [6] = '{3, 20, 49, 55, 80, 200};

    initial begin
        // RESET TEST
        RST_N = 1'b0;
        #1;
        count_unknowns("at time zero in reset");
        repeat (3) @(negedge CLK);
        count_unknowns("in reset");
        RST_N = 1'b1;
        repeat (3) @(negedge CLK);
        count_unknowns("after reset");
        check(BUSY === 1'b0 && EN === 1'b0 && OUT === 4'b0000, "idle after reset with EN low");

        // CONVERSIONS IN BOTH RANGES
        convert("fast range", 1'b0, FAST);
        for (int i = 1; i < 4; i++)
            check(codes[FAST][i] < codes[FAST][i - 1], $sformatf("fast range: code falls from %0.0f to %0.0f fF",
                                                   cf[i - 1], cf[i]));
        convert("fine range", 1'b1, FINE_RANGE);
        for (int i = 0; i < 4; i++)
            check(codes[FINE_RANGE][i] > codes[FAST][i], $sformatf("fine range: cell %0d counts more than in the fast range", i));

        // CONTRAST
        // Three ridge cells firing first must lengthen the valley cell's count.
        cf = '{15.0, 15.0, 15.0, 15.0};
        convert("contrast, flat row", 1'b0, FLAT);
        cf = '{80.0, 80.0, 80.0, 15.0};
        convert("contrast, three ridges", 1'b0, RIDGE);
        check(codes[RIDGE][3] > codes[FLAT][3], $sformatf("contrast: valley code %0d with ridges, %0d without",
                                            codes[RIDGE][3], codes[FLAT][3]));

        // COUNTER OVERFLOW
        // A cell that never fires reads 4095 with OVERFLOW, and the others keep their codes.
        cf = '{15.0, 22.0, 40.0, 80.0};
        stuck = 4'b1000;
        convert("overflow", 1'b0, OVERFLOWED);
        stuck = 4'b0000;
        check(DONE === 1'b1 && codes[OVERFLOWED][3] == CODE_MAX, "overflow: conversion ends at the window");
        for (int i = 0; i < 3; i++)
            check(codes[OVERFLOWED][i] == codes[FAST][i], $sformatf("overflow: cell %0d code %0d, %0d before",
                                                      i, codes[OVERFLOWED][i], codes[FAST][i]));

        // ENABLE EDGES IN EACH PHASE
        for (int p = 0; p < 6; p++) enable_case({"ENABLE falling in ", phase_names[p]}, 1'b0, phase_clocks[p], p);
        for (int p = 0; p < 6; p++) enable_case({"ENABLE rising in ", phase_names[p]}, 1'b1, phase_clocks[p], p);

        // BACK TO BACK AFTER THE ENABLE CASES
        convert("fast range again", 1'b0, AGAIN);
        for (int i = 0; i < 4; i++)
            check(codes[AGAIN][i] == codes[FAST][i], $sformatf("fast range again: cell %0d code %0d, %0d before",
                                                 i, codes[AGAIN][i], codes[FAST][i]));

        // RESET DURING A CONVERSION
        start_conversion(1'b1);
        repeat (300) @(negedge CLK);
        RST_N = 1'b0;
        #1;
        count_unknowns("in reset during a conversion");
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        repeat (3) @(negedge CLK);
        count_unknowns("after reset during a conversion");
        check(BUSY === 1'b0 && EN === 1'b0 && OUT === 4'b0000, "idle after reset during a conversion");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule

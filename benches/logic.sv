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
    logic        PRE, SE, HOLD, FINE, EN, BUSY, DONE;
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
        .FIRED(FIRED), .PRE(PRE), .SE(SE), .HOLD(HOLD), .FINE(FINE), .EN(EN),
        .CODE0(CODE0), .CODE1(CODE1), .CODE2(CODE2), .CODE3(CODE3),
        .OVERFLOW(OVERFLOW), .BUSY(BUSY), .DONE(DONE)
    );

    for (genvar i = 0; i < 4; i++) begin : cells
        didtra_cell_model #(`DIDTRA_CELL_PARAMETERS) model (
            .PRE(PRE), .SE(SE), .HOLD(HOLD), .FINE(FINE), .EN(EN),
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
        outputs = {PRE, SE, HOLD, FINE, EN, BUSY, DONE, OVERFLOW, CODE0, CODE1, CODE2, CODE3, OUT};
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

    // Drive inputs on the falling edge, away from the sampling edge
    task automatic start_conversion(input bit fine_request);
        @(negedge CLK);
        FINE_REQ = fine_request;
        START = 1'b1;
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
    // in a conversion started with ENABLE low.
    task automatic enable_case(input string name, input bit rising, input int clocks);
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
        check(!rising || OUT === 4'b0000, $sformatf("%s: no cell fired with EN low", name));
        t_enable_fall = -1.0;
        ENABLE = 1'b1;
        wait_idle(name);
    endtask

    // SEQUENCE
    string phase_names [5] = '{"RESET", "PRECHARGE", "SETTLE", "TRANSFER", "CONVERT"};
    int    phase_clocks [5] = '{3, 20, 55, 80, 200};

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
        for (int p = 0; p < 5; p++) enable_case({"ENABLE falling in ", phase_names[p]}, 1'b0, phase_clocks[p]);
        for (int p = 0; p < 5; p++) enable_case({"ENABLE rising in ", phase_names[p]}, 1'b1, phase_clocks[p]);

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

`timescale 1ns/1ps

// Self-checking bench for didtra_control with behavioural cells and external flops.
module didtra_control_tb;

    localparam real PERIOD = 50.0;
    localparam int  WINDOW_END = 4098;
    localparam int  NEVER = -1;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        START = 1'b0;
    logic        FINE_REQ = 1'b0;
    logic        ENABLE = 1'b0;
    logic [3:0]  FIRED;
    logic [3:0]  OUT = 4'b0000;
    logic        PRE, SE, TRACK, FINE, EN, BUSY, DONE;
    logic [11:0] CODE0, CODE1, CODE2, CODE3;
    logic [3:0]  OVERFLOW;

    int passed = 0;
    int failed = 0;
    int expect_shift = 0;

    // Edge indices recorded by the monitors
    int edge_index = 0;
    int busy_rise, se_rise, se_fall, pre_fall, track_rise, track_fall, done_rise;
    int se_rises, pre_falls, track_rises, track_falls, fine_changes, en_rises;

    // {PRE, SE, TRACK} of each phase while BUSY
    string      phase_names [6] = '{"RESET", "PRECHARGE", "ISOLATE", "SETTLE", "TRANSFER", "CONVERT"};
    logic [2:0] phase_lines [6] = '{3'b100, 3'b110, 3'b111, 3'b101, 3'b001, 3'b000};

    // Runs of equal {PRE, SE, TRACK} while BUSY, one entry per phase
    logic [2:0] run_lines [$];
    int         run_clocks [$];

    // Firing count n and offset inside the clock period for each cell
    int  fire_count [4];
    real fire_offset [4];
    bit  fire_when_disabled = 1'b0;

    didtra_control dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .FINE_REQ(FINE_REQ), .ENABLE(ENABLE),
        .FIRED(FIRED), .PRE(PRE), .SE(SE), .TRACK(TRACK), .FINE(FINE), .EN(EN),
        .CODE0(CODE0), .CODE1(CODE1), .CODE2(CODE2), .CODE3(CODE3),
        .OVERFLOW(OVERFLOW), .BUSY(BUSY), .DONE(DONE)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // EXTERNAL FLOPS
    always_ff @(posedge CLK) FIRED <= OUT;

    // CELLS
    // OUT rises between counter edges n-1 and n if PRE is low, and clears when PRE rises.
    // fire_when_disabled drives OUT with EN low, to show that FIRED is then ignored.
    for (genvar i = 0; i < 4; i++) begin : cells
        always @(negedge SE) begin
            if (BUSY === 1'b1 && (EN === 1'b1 || fire_when_disabled) && fire_count[i] != NEVER) begin
                #((fire_count[i] - 1) * PERIOD + fire_offset[i]);
                if (PRE === 1'b0) OUT[i] = 1'b1;
            end
        end

        always @(posedge PRE) OUT[i] = 1'b0;
    end

    // MONITORS
    always @(posedge CLK) edge_index = edge_index + 1;
    always @(posedge BUSY) busy_rise = edge_index;
    always @(posedge SE) begin
        se_rise = edge_index;
        se_rises = se_rises + 1;
    end
    always @(negedge SE) se_fall = edge_index;
    always @(negedge PRE) begin
        pre_fall = edge_index;
        pre_falls = pre_falls + 1;
    end
    always @(posedge TRACK) begin
        track_rise = edge_index;
        track_rises = track_rises + 1;
    end
    always @(negedge TRACK) begin
        track_fall = edge_index;
        track_falls = track_falls + 1;
    end
    always @(posedge DONE) done_rise = edge_index;
    always @(posedge EN) en_rises = en_rises + 1;
    always @(FINE) if (BUSY === 1'b1) fine_changes = fine_changes + 1;

    // Sample the phase lines 1 ns after each edge
    always @(posedge CLK) begin
        #1;
        if (BUSY === 1'b1) begin
            if (run_lines.size() != 0 && run_lines[run_lines.size() - 1] === {PRE, SE, TRACK}) begin
                run_clocks[run_clocks.size() - 1] = run_clocks[run_clocks.size() - 1] + 1;
            end else begin
                run_lines.push_back({PRE, SE, TRACK});
                run_clocks.push_back(1);
            end
        end
    end

    // CHECK HELPERS
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic check_value(input int got, input int want, input string what);
        check(got == want, $sformatf("%s is %0d, expected %0d", what, got, want));
    endtask

    function automatic int code_of(input int i);
        case (i)
            0: return CODE0;
            1: return CODE1;
            2: return CODE2;
            default: return CODE3;
        endcase
    endfunction

    task automatic wait_clocks(input int clocks);
        repeat (clocks) @(posedge CLK);
        #1;
    endtask

    // Drive inputs on the falling edge, away from the sampling edge
    task automatic start_conversion(input bit fine_request);
        @(negedge CLK);
        FINE_REQ = fine_request;
        START = 1'b1;
        se_rises = 0;
        pre_falls = 0;
        track_rises = 0;
        track_falls = 0;
        run_lines.delete();
        run_clocks.delete();
        @(negedge CLK);
        START = 1'b0;
        fine_changes = 0;
    endtask

    task automatic pulse_start;
        @(negedge CLK);
        START = 1'b1;
        @(negedge CLK);
        START = 1'b0;
    endtask

    task automatic wait_done(input int limit);
        int clocks = 0;
        while (DONE !== 1'b1 && clocks < limit) begin
            @(posedge CLK);
            clocks++;
        end
        #1;
        check(DONE === 1'b1, $sformatf("DONE within %0d clocks", limit));
    endtask

    // A conversion that ends in TRANSFER has no CONVERT run, so pass convert_clocks = 0.
    // TRACK falls once either way, at the start of CONVERT or at the end of the conversion.
    task automatic check_phases(input string name, input int transfer_clocks, input int convert_clocks);
        int         want_clocks [6];
        int         want_runs;
        want_clocks = '{10, 39, 1, 10, transfer_clocks, convert_clocks};
        want_runs = (convert_clocks == 0) ? 5 : 6;
        check_value(run_lines.size(), want_runs, {name, " phases while BUSY"});
        for (int i = 0; i < want_runs && i < run_lines.size(); i++) begin
            check_value(run_lines[i], phase_lines[i], {name, " ", phase_names[i], " {PRE, SE, TRACK}"});
            check_value(run_clocks[i], want_clocks[i], {name, " ", phase_names[i], " clocks"});
        end
        check_value(track_rise - busy_rise, 49, {name, " TRACK rise after RESET start"});
        check_value(se_fall - busy_rise, 50, {name, " SE fall after RESET start"});
        check_value(pre_fall - se_fall, 10, {name, " count at TRANSFER start"});
        if (convert_clocks != 0) check_value(track_fall - se_fall, 50, {name, " count at CONVERT start"});
        check_value(se_rises, 1, {name, " SE pulses"});
        check_value(pre_falls, 1, {name, " PRE falls"});
        check_value(track_rises, 1, {name, " TRACK rises"});
        check_value(track_falls, 1, {name, " TRACK falls"});
    endtask

    task automatic check_codes(input string name, input int want0, input int want1, input int want2,
                               input int want3, input bit [3:0] want_overflow);
        int want;
        for (int i = 0; i < 4; i++) begin
            want = (i == 0) ? want0 : (i == 1) ? want1 : (i == 2) ? want2 : want3;
            check_value(code_of(i), want, $sformatf("%s CODE%0d", name, i));
            check_value(OVERFLOW[i], want_overflow[i], $sformatf("%s OVERFLOW[%0d]", name, i));
        end
    endtask

    task automatic check_idle(input string name);
        check(PRE === 1'b1 && SE === 1'b0 && TRACK === 1'b0, {name, ": PRE SE TRACK back to RESET state"});
        check(BUSY === 1'b0, {name, ": BUSY low"});
    endtask

    // Count unknown output bits
    function automatic int unknown_outputs;
        logic [58:0] outputs;
        int count = 0;
        outputs = {PRE, SE, TRACK, FINE, EN, BUSY, DONE, OVERFLOW, CODE0, CODE1, CODE2, CODE3};
        for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    // Check that the last phase seen while BUSY is the one with index phase_index
    task automatic check_last_phase(input string name, input int phase_index);
        check_value(run_lines.size(), phase_index + 1, {name, " phases while BUSY"});
        if (run_lines.size() != 0) begin
            check_value(run_lines[run_lines.size() - 1], phase_lines[phase_index],
                        {name, " ", phase_names[phase_index], " {PRE, SE, TRACK}"});
        end
    endtask

    // ENABLE falls on the falling edge after the given clocks from the START edge, and the
    // next clock edge ends the conversion. A START pulse at that edge is ignored, and cells
    // 0 to 2 fire at counts 11 to 13.
    task automatic check_enable_fall(input string name, input int clocks, input int phase_index);
        int fall_edge;
        fire_count = '{11, 12, 13, NEVER};
        fire_offset = '{25.0, 25.0, 25.0, 25.0};
        start_conversion(1'b1);
        #1;
        check(EN === 1'b1, {name, ": EN latched high"});
        wait_clocks(clocks);
        @(negedge CLK);
        ENABLE = 1'b0;
        START = 1'b1;
        fall_edge = edge_index + 1;
        wait_clocks(1);
        check_last_phase(name, phase_index);
        check_value(done_rise, fall_edge, {name, " DONE edge"});
        check(DONE === 1'b1, {name, ": DONE high"});
        check_idle(name);
        check(EN === 1'b0, {name, ": EN low"});
        check_codes(name, 4095, 4095, 4095, 4095, 4'b1111);
        @(negedge CLK);
        START = 1'b0;
        wait_clocks(20);
        check(DONE === 1'b1 && BUSY === 1'b0 && EN === 1'b0, {name, ": DONE held, BUSY and EN low"});
        check_idle({name, " held"});
        check_codes({name, " held"}, 4095, 4095, 4095, 4095, 4'b1111);
        @(negedge CLK);
        ENABLE = 1'b1;
    endtask

    // START with ENABLE low, then ENABLE rises on the falling edge after the given clocks.
    // The bench cells fire as if released, so a code other than 4095 means EN rose.
    task automatic check_enable_rise(input string name, input int clocks, input int phase_index);
        @(negedge CLK);
        ENABLE = 1'b0;
        fire_when_disabled = 1'b1;
        fire_count = '{15, 16, 17, 18};
        fire_offset = '{25.0, 25.0, 25.0, 25.0};
        start_conversion(1'b0);
        en_rises = 0;
        wait_clocks(clocks);
        @(negedge CLK);
        check_last_phase(name, phase_index);
        ENABLE = 1'b1;
        wait_done(5000);
        check_value(en_rises, 0, {name, " EN rises"});
        check(EN === 1'b0, {name, ": EN low after DONE"});
        check_value(done_rise - se_fall, WINDOW_END, {name, " DONE edge after SE fall"});
        check_idle({name, " DONE"});
        check_codes(name, 4095, 4095, 4095, 4095, 4'b1111);
        fire_when_disabled = 1'b0;
    endtask

    // TESTS
    initial begin
        $timeformat(-9, 0, " ns", 0);
        if ($test$plusargs("shift_expect")) expect_shift = 1;
        for (int i = 0; i < 4; i++) begin
            fire_count[i] = NEVER;
            fire_offset[i] = PERIOD / 2;
        end

        // RESET TEST
        ENABLE = 1'b1;
        wait_clocks(3);
        RST_N = 1'b1;
        #1;
        check_value(unknown_outputs(), 0, "unknown outputs after reset");
        $display("reset_unknowns = %0d", unknown_outputs());
        check_idle("after reset");
        check(DONE === 1'b0, "DONE low after reset");
        check(FIRED === 4'b0000, "bench FIRED low after reset");
        wait_clocks(2);
        check(EN === 1'b0, "EN low in idle with ENABLE high");
        @(negedge CLK);
        ENABLE = 1'b0;
        wait_clocks(1);
        check(EN === 1'b0, "EN low in idle with ENABLE low");
        @(negedge CLK);
        ENABLE = 1'b1;
        wait_clocks(2);

        // CONVERSION 1: COUNTS 11, 12 AND 100, ONE CELL UNFIRED, FINE RANGE, START IGNORED
        // Count 11 is the first at which a bench cell can fire, since PRE falls at count 10.
        fire_count = '{11, 12, 100, NEVER};
        fire_offset = '{1.0, 49.0, 25.0, 25.0};
        start_conversion(1'b1);
        #1;
        check(BUSY === 1'b1, "conversion 1: BUSY high after START");
        check(FINE === 1'b1, "conversion 1: FINE latched high");
        check(EN === 1'b1, "conversion 1: EN latched high");
        check(PRE === 1'b1 && SE === 1'b0, "conversion 1: RESET phase lines");
        FINE_REQ = 1'b0;
        wait_clocks(3);
        pulse_start();
        wait_clocks(20);
        check(PRE === 1'b1 && SE === 1'b1 && TRACK === 1'b0, "conversion 1: PRECHARGE phase lines");
        pulse_start();
        wait_clocks(24);
        check(PRE === 1'b1 && SE === 1'b1 && TRACK === 1'b1, "conversion 1: ISOLATE phase lines");
        pulse_start();
        wait_clocks(2);
        check(PRE === 1'b1 && SE === 1'b0 && TRACK === 1'b1, "conversion 1: SETTLE phase lines");
        pulse_start();
        wait_clocks(9);
        check(PRE === 1'b0 && SE === 1'b0 && TRACK === 1'b1, "conversion 1: TRANSFER phase lines");
        wait_clocks(100);
        check(PRE === 1'b0 && SE === 1'b0 && TRACK === 1'b0, "conversion 1: CONVERT phase lines");
        check_value(CODE0, 11 + expect_shift, "conversion 1 CODE0 before DONE");
        check_value(CODE1, 12, "conversion 1 CODE1 before DONE");
        check(DONE === 1'b0, "conversion 1: DONE low while a cell is unfired");
        pulse_start();
        wait_done(5000);
        check_phases("conversion 1", 40, WINDOW_END - 50);
        check_value(done_rise - se_fall, WINDOW_END, "conversion 1 DONE edge after SE fall");
        check_idle("conversion 1 DONE");
        check_codes("conversion 1", 11 + expect_shift, 12, 100, 4095, 4'b1000);
        check_value(fine_changes, 0, "conversion 1 FINE changes while busy");
        wait_clocks(10);
        check(DONE === 1'b1 && FINE === 1'b1, "conversion 1: DONE and FINE held after the end");
        check(EN === 1'b0, "conversion 1: EN low after the end");
        check_codes("conversion 1 held", 11 + expect_shift, 12, 100, 4095, 4'b1000);

        // CONVERSION 2: LAST COUNTS OF THE WINDOW
        fire_count = '{4093, 4094, 4095, 4096};
        fire_offset = '{25.0, 49.0, 1.0, 1.0};
        start_conversion(1'b0);
        #1;
        check(DONE === 1'b0, "conversion 2: DONE cleared at START");
        check(FINE === 1'b0, "conversion 2: FINE latched low");
        check_value(CODE0 | CODE1 | CODE2 | CODE3, 0, "conversion 2 codes cleared at START");
        check_value(OVERFLOW, 0, "conversion 2 overflow cleared at START");
        wait_done(5000);
        check_phases("conversion 2", 40, WINDOW_END - 50);
        check_value(done_rise - se_fall, WINDOW_END, "conversion 2 DONE edge after SE fall");
        check_idle("conversion 2 DONE");
        check_codes("conversion 2", 4093, 4094, 4095, 4095, 4'b1000);

        // CONVERSION 3: ALL CELLS FIRED, EARLY DONE IN CONVERT
        fire_count = '{60, 11, 30, 17};
        fire_offset = '{1.0, 25.0, 49.0, 25.0};
        start_conversion(1'b1);
        wait_done(200);
        check_phases("conversion 3", 40, 60 + 3 - 50);
        check_value(done_rise - se_fall, 60 + 3, "conversion 3 DONE edge after SE fall");
        check_idle("conversion 3 DONE");
        check_codes("conversion 3", 60, 11, 30, 17, 4'b0000);

        // CONVERSION 4: ALL CELLS FIRED, DONE IN TRANSFER
        fire_count = '{20, 11, 44, 33};
        fire_offset = '{25.0, 1.0, 49.0, 25.0};
        start_conversion(1'b0);
        wait_done(200);
        check_phases("conversion 4", 44 + 3 - 10, 0);
        check_value(done_rise - se_fall, 44 + 3, "conversion 4 DONE edge after SE fall");
        check_idle("conversion 4 DONE");
        check_codes("conversion 4", 20, 11, 44, 33, 4'b0000);

        // CONVERSION 5: DONE AT THE EDGE WHERE CONVERT WOULD START
        fire_count = '{12, 47, 13, 14};
        fire_offset = '{25.0, 49.0, 25.0, 25.0};
        start_conversion(1'b0);
        wait_done(200);
        check_phases("conversion 5", 40, 0);
        check_value(done_rise - se_fall, 47 + 3, "conversion 5 DONE edge after SE fall");
        check_idle("conversion 5 DONE");
        check_codes("conversion 5", 12, 47, 13, 14, 4'b0000);

        // CONVERSION 6: ENABLE LOW, FIRED IGNORED, EVERY CODE OVERFLOWS
        @(negedge CLK);
        ENABLE = 1'b0;
        fire_when_disabled = 1'b1;
        fire_count = '{15, 16, 17, 18};
        start_conversion(1'b0);
        #1;
        check(EN === 1'b0, "conversion 6: EN low");
        wait_done(5000);
        check_phases("conversion 6", 40, WINDOW_END - 50);
        check_value(done_rise - se_fall, WINDOW_END, "conversion 6 DONE edge after SE fall");
        check_codes("conversion 6", 4095, 4095, 4095, 4095, 4'b1111);
        fire_when_disabled = 1'b0;

        // ENABLE FALLING IN EACH PHASE
        @(negedge CLK);
        ENABLE = 1'b1;
        check_enable_fall("enable fall in RESET", 4, 0);
        check_enable_fall("enable fall in PRECHARGE", 20, 1);
        check_enable_fall("enable fall in ISOLATE", 49, 2);
        check_enable_fall("enable fall in SETTLE", 54, 3);
        check_enable_fall("enable fall in TRANSFER", 80, 4);
        check_enable_fall("enable fall in CONVERT", 300, 5);

        // ENABLE RISING IN EACH PHASE OF A CONVERSION STARTED WITH ENABLE LOW
        check_enable_rise("enable rise in RESET", 4, 0);
        check_enable_rise("enable rise in PRECHARGE", 20, 1);
        check_enable_rise("enable rise in ISOLATE", 49, 2);
        check_enable_rise("enable rise in SETTLE", 54, 3);
        check_enable_rise("enable rise in TRANSFER", 80, 4);
        check_enable_rise("enable rise in CONVERT", 300, 5);

        // ENABLE RISING AND FALLING IN A CONVERSION STARTED WITH ENABLE LOW
        @(negedge CLK);
        ENABLE = 1'b0;
        start_conversion(1'b0);
        wait_clocks(80);
        @(negedge CLK);
        ENABLE = 1'b1;
        wait_clocks(200);
        check(BUSY === 1'b1 && EN === 1'b0, "enable rise and fall: busy with EN low");
        @(negedge CLK);
        ENABLE = 1'b0;
        wait_clocks(1);
        check_last_phase("enable rise and fall", 5);
        check(DONE === 1'b1, "enable rise and fall: DONE high");
        check_idle("enable rise and fall");
        check_codes("enable rise and fall", 4095, 4095, 4095, 4095, 4'b1111);

        // CONVERSION 7: NORMAL CODES AFTER THE ENABLE CASES
        @(negedge CLK);
        ENABLE = 1'b1;
        fire_count = '{60, 11, 30, 17};
        fire_offset = '{1.0, 25.0, 49.0, 25.0};
        start_conversion(1'b1);
        #1;
        check(EN === 1'b1, "conversion 7: EN latched high");
        wait_done(200);
        check_phases("conversion 7", 40, 60 + 3 - 50);
        check_value(done_rise - se_fall, 60 + 3, "conversion 7 DONE edge after SE fall");
        check_idle("conversion 7 DONE");
        check_codes("conversion 7", 60, 11, 30, 17, 4'b0000);

        // ASYNCHRONOUS RESET DURING CONVERT
        @(negedge CLK);
        ENABLE = 1'b1;
        fire_count = '{NEVER, NEVER, NEVER, NEVER};
        start_conversion(1'b1);
        wait_clocks(200);
        check(PRE === 1'b0 && SE === 1'b0 && TRACK === 1'b0, "reset during CONVERT: CONVERT phase lines before reset");
        #10;
        RST_N = 1'b0;
        #1;
        check_value(unknown_outputs(), 0, "unknown outputs in reset");
        check_idle("reset during CONVERT");
        check(FINE === 1'b0 && DONE === 1'b0, "reset during CONVERT: FINE and DONE low");
        wait_clocks(2);
        RST_N = 1'b1;
        wait_clocks(2);
        check_idle("after second reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish(0);
    end

endmodule

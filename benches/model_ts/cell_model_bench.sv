`timescale 1ns/1ps
`include "didtra_cell_parameters.svh"

// One conversion of the real-number cell, with the phase timing of the cell benches, printing its Ts.
module cell_model_bench;

    logic pre = 1'b1;
    logic se = 1'b0;
    logic track = 1'b0;
    logic fine = 1'b0;
    logic en = 1'b1;
    real  cf = 0.0;
    real  kick;
    real  vddv;
    logic out;
    integer range_pin;
    real  t0;

    // The cell has its own VDDV, as in the cell benches
    assign vddv = kick;

    didtra_cell_model #(`DIDTRA_CELL_PARAMETERS) dut (
        .PRE(pre), .SE(se), .TRACK(track), .FINE(fine), .EN(en),
        .CF(cf), .VDDV(vddv), .KICK(kick), .OUT(out)
    );

    // INPUTS
    initial begin
        if (!$value$plusargs("fine=%d", range_pin) || !$value$plusargs("cf=%f", cf)) begin
            $display("error: give +fine=0 or +fine=1 and +cf=FF");
            $fatal(1);
        end
        fine = (range_pin != 0);
    end

    // PHASES
    // TRACK rises at 2.45 us, SE falls (t0) one clock later, PRE falls 10 clocks after t0 and TRACK
    // falls 40 clocks after that.
    initial begin
        #500 se = 1'b1;
        #1950 track = 1'b1;
        #50 se = 1'b0;
        t0 = $realtime;
        #500 pre = 1'b0;
        #2000 track = 1'b0;
    end

    // TS
    always @(posedge out) begin
        $display("ts_us = %.6f", ($realtime - t0) / 1000.0);
        $finish;
    end

    always @(out) begin
        if (out !== 1'b0 && out !== 1'b1) begin
            $display("error: OUT is %b at %t", out, $realtime);
            $fatal(1);
        end
    end

    initial begin
        #400000;
        $display("error: the cell did not fire within 400 us");
        $fatal(1);
    end

endmodule

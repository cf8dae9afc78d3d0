`timescale 1ns/1ps

// One-vector wrapper of didtra_control for ngspice d_cosim with Icarus.
module didtra_control_cosim (
    // {FIRED[3:0], ENABLE, FINE_REQ, START, RST_N, CLK}
    input  logic [8:0]  digital_in,
    // digital_out[58:32] and digital_out[31:0]
    output logic [26:0] digital_out_upper,
    output logic [31:0] digital_out_lower
);

    // Split the output vector at 32 bits, the widest port the Icarus shim carries.
    // d_cosim joins the ports in declaration order, most significant bit first, so the
    // instance's output list is digital_out[58] down to digital_out[0].
    logic [58:0] digital_out;
    logic [11:0] code0, code1, code2, code3;
    logic [3:0]  overflow;
    logic        pre, se, track, fine, en, busy, done;

    didtra_control control (
        .CLK(digital_in[0]),
        .RST_N(digital_in[1]),
        .START(digital_in[2]),
        .FINE_REQ(digital_in[3]),
        .ENABLE(digital_in[4]),
        .FIRED(digital_in[8:5]),
        .PRE(pre),
        .SE(se),
        .TRACK(track),
        .FINE(fine),
        .EN(en),
        .CODE0(code0),
        .CODE1(code1),
        .CODE2(code2),
        .CODE3(code3),
        .OVERFLOW(overflow),
        .BUSY(busy),
        .DONE(done)
    );

    assign digital_out = {pre, se, track, fine, en, busy, done, overflow, code0, code1, code2, code3};
    assign digital_out_upper = digital_out[58:32];
    assign digital_out_lower = digital_out[31:0];

endmodule

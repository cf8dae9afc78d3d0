`timescale 1ns/1ps

// Real-number model of one DIDTRA sensing cell, from PRE, SE, TRACK, FINE and EN to OUT and its kick on VDDV.
module didtra_cell_model #(
    // SUPPLY
    parameter real VDD = 1.8,              // V

    // PAIR: N4's drop when TRACK falls, at three finger capacitances
    parameter real CF_LOW = 15.0,          // fF
    parameter real CF_MID = 40.0,          // fF
    parameter real CF_HIGH = 80.0,         // fF
    parameter real DVO_LOW = 0.18,         // V
    parameter real DVO_MID = 0.19,         // V
    parameter real DVO_HIGH = 0.21,        // V

    // Q5
    parameter real G5_COUPLING = 0.53,     // G5's fall per volt of N4's drop
    parameter real G5_STEP = 0.007,        // V, G5's rise from the ZERO and FREEZE switches
    parameter real Q5_SLOPE = 0.05,        // V of G5 per e-fold of Q5's current
    parameter real Q5_ZERO = 3.3,          // nA, Q5 converting with G5 at its auto-zero level

    // MIRROR AND VL
    parameter real MIRROR_GAIN = 9.0 / 15.0,
    parameter real START_FAST = 58.0,      // fC that Q5 puts into the mirror before VL's ramp starts
    parameter real START_FINE = 42.0,      // fC
    parameter real LOAD_FAST = 140.0,      // fF on VL, at the mirror's nominal gain
    parameter real LOAD_FINE = 780.0,      // fF
    parameter real VL_TO_G5_FAST = 0.003,  // G5's fall per volt of VL's fall
    parameter real VL_TO_G5_FINE = 0.013,

    // SCHMITT TRIGGER AND VDDV
    parameter real KICK_SHARE = 0.23,      // VDDV's step over OUT's swing for one cell of the row
    parameter real TRIP_0 = 0.87,          // V on VL, with 0, 1, 2 or 3 cells of the row fired
    parameter real TRIP_1 = 0.87,
    parameter real TRIP_2 = 0.86,
    parameter real TRIP_3 = 0.38,
    parameter real SCHMITT_0 = 110.0,      // ns from VL's crossing of the trip point to OUT rising
    parameter real SCHMITT_1 = 110.0,
    parameter real SCHMITT_2 = 110.0,
    parameter real SCHMITT_3 = 1400.0
) (
    input  logic PRE, SE, TRACK, FINE, EN,
    input  real  CF,
    input  real  VDDV,
    output real  KICK,
    output logic OUT
);

    localparam real MICROSECOND = 1000.0;  // ns

    // DECODE
    // The decode sees its pins 1 ns late and inertially, as its gates would, so the zero-width codes
    // between two edges of one clock move nothing.
    typedef enum logic [2:0] {
        PHASE_RESET,
        PHASE_PRECHARGE,
        PHASE_ISOLATE,
        PHASE_SETTLE,
        PHASE_TRANSFER,
        PHASE_CONVERT
    } phase_t;

    logic [3:0] pins;

    assign #1 pins = {PRE, SE, TRACK, EN};

    // The unused codes 010 and 011, EN low and an unknown pin count as RESET.
    function automatic phase_t decode(input logic [3:0] lines);
        if ($isunknown(lines) || !lines[0])
            decode = PHASE_RESET;
        else
            case (lines[3:1])
                3'b110:  decode = PHASE_PRECHARGE;
                3'b111:  decode = PHASE_ISOLATE;
                3'b101:  decode = PHASE_SETTLE;
                3'b001:  decode = PHASE_TRANSFER;
                3'b000:  decode = PHASE_CONVERT;
                default: decode = PHASE_RESET;
            endcase
    endfunction

    // CONVERSION STATE
    logic reset_done = 1'b0;
    logic precharged = 1'b0;
    logic isolated = 1'b0;
    logic settled = 1'b0;
    logic converting = 1'b0;
    real  ramp_start;                      // ns, VL leaves VDD
    real  ramp_rate;                       // V/us at VL = VDD
    real  ramp_bend;                       // 1/V, growth of Q5's current as VL falls
    integer ticket = 0;
    integer due = 0;

    initial begin
        OUT = 1'b0;
        KICK = 0.0;
    end

    // PAIR DROP
    function automatic real pair_drop(input real cf);
        if (cf <= CF_MID)
            pair_drop = DVO_LOW + (DVO_MID - DVO_LOW) * (cf - CF_LOW) / (CF_MID - CF_LOW);
        else
            pair_drop = DVO_MID + (DVO_HIGH - DVO_MID) * (cf - CF_MID) / (CF_HIGH - CF_MID);
    endfunction

    // TRIP POINT AND DELAY AGAINST VDDV
    // The row's VDDV is the sum of the kicks of its fired cells, so the trip point is read between the
    // levels of 0 to 3 fired cells, and held outside them.
    function automatic real by_fired(input real vddv, input real none, input real one,
                                     input real two, input real three);
        real fired;
        fired = vddv / (KICK_SHARE * VDD);
        if (fired <= 0.0)
            by_fired = none;
        else if (fired < 1.0)
            by_fired = none + (one - none) * fired;
        else if (fired < 2.0)
            by_fired = one + (two - one) * (fired - 1.0);
        else if (fired < 3.0)
            by_fired = two + (three - two) * (fired - 2.0);
        else
            by_fired = three;
    endfunction

    // FIRE TIME
    // VL falls from VDD as MIRROR_GAIN Q5 / LOAD, and Q5's current grows by exp(ramp_bend (VDD - VL))
    // as G5 follows VL down, so VL reaches VDD - drop after (1 - exp(-ramp_bend drop)) / (ramp_rate ramp_bend).
    // A trip point below 0 V counts from VL's arrival at 0 V.
    task automatic schedule_fire;
        real trip, drop, ramp_us, fire_at;
        trip = by_fired(VDDV, TRIP_0, TRIP_1, TRIP_2, TRIP_3);
        drop = VDD - ((trip > VDD) ? VDD : (trip < 0.0) ? 0.0 : trip);
        if (ramp_bend != 0.0)
            ramp_us = (1.0 - $exp(-ramp_bend * drop)) / (ramp_rate * ramp_bend);
        else
            ramp_us = drop / ramp_rate;
        fire_at = ramp_start + ramp_us * MICROSECOND + by_fired(VDDV, SCHMITT_0, SCHMITT_1, SCHMITT_2, SCHMITT_3);
        if (fire_at < $realtime)
            fire_at = $realtime;
        ticket = ticket + 1;
        due <= #(fire_at - $realtime) ticket;
    endtask

    // TRANSFER
    // The pair decides at once on the Cf that has settled into N1, and the mirror's gate takes START
    // charge from Q5 before VL moves. Q5 carries the current that G5 is frozen at when TRACK falls
    // after the controller's 40 clocks of TRANSFER, which the block runs use, so TRACK's fall itself
    // moves nothing here.
    task automatic start_conversion;
        real dvo, q5, start_charge, load, vl_to_g5;
        dvo = pair_drop(CF);
        q5 = Q5_ZERO * $exp((G5_COUPLING * dvo - G5_STEP) / Q5_SLOPE);
        start_charge = (FINE === 1'b1) ? START_FINE : START_FAST;
        load = (FINE === 1'b1) ? LOAD_FINE : LOAD_FAST;
        vl_to_g5 = (FINE === 1'b1) ? VL_TO_G5_FINE : VL_TO_G5_FAST;
        ramp_start = $realtime + start_charge / q5 * MICROSECOND;
        ramp_rate = MIRROR_GAIN * q5 / load;
        ramp_bend = vl_to_g5 / Q5_SLOPE;
        converting = 1'b1;
        schedule_fire();
    endtask

    // PHASES
    // A TRANSFER starts a conversion only after RESET, PRECHARGE, ISOLATE and SETTLE in that order,
    // so a sequence that skips one shows as a cell that never fires. OUT is cleared while the PRE
    // line is high, from RESET to SETTLE.
    always @(pins) begin : phases
        phase_t phase;
        phase = decode(pins);
        if (phase != PHASE_TRANSFER && phase != PHASE_CONVERT) begin
            converting = 1'b0;
            ticket = ticket + 1;
            OUT = 1'b0;
            KICK = 0.0;
        end
        case (phase)
            PHASE_RESET: begin
                reset_done = 1'b1;
                precharged = 1'b0;
                isolated = 1'b0;
                settled = 1'b0;
            end
            PHASE_PRECHARGE: begin
                precharged = reset_done;
                isolated = 1'b0;
                settled = 1'b0;
            end
            PHASE_ISOLATE: begin
                isolated = precharged;
                settled = 1'b0;
            end
            PHASE_SETTLE: begin
                settled = isolated;
            end
            default: begin
                if (phase == PHASE_TRANSFER && settled && !converting)
                    start_conversion();
                reset_done = 1'b0;
                precharged = 1'b0;
                isolated = 1'b0;
                settled = 1'b0;
            end
        endcase
    end

    // CONTRAST
    always @(VDDV) begin
        if (converting && OUT !== 1'b1)
            schedule_fire();
    end

    // FIRING
    always @(due) begin
        if (converting && due == ticket && OUT !== 1'b1) begin
            OUT = 1'b1;
            KICK = KICK_SHARE * VDD;
        end
    end

endmodule

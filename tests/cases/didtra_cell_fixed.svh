// Round parameters for the model's known-answer test. Q5 carries 10 nA at 15 fF, since
// 0.5 * 0.2 - 0.0653426 = 0.05 ln 2, and the fast range has no bend.
`define DIDTRA_CELL_PARAMETERS \
    .VDD(1.8), .CF_LOW(15.0), .CF_MID(40.0), .CF_HIGH(80.0), \
    .DVO_LOW(0.2), .DVO_MID(0.21), .DVO_HIGH(0.23), \
    .G5_COUPLING(0.5), .G5_STEP(0.0653426), .Q5_SLOPE(0.05), .Q5_ZERO(5.0), \
    .MIRROR_GAIN(0.6), .START_FAST(20.0), .START_FINE(30.0), .LOAD_FAST(60.0), .LOAD_FINE(240.0), \
    .VL_TO_G5_FAST(0.0), .VL_TO_G5_FINE(0.01), .KICK_SHARE(0.25), \
    .TRIP_0(0.8), .TRIP_1(0.8), .TRIP_2(0.7), .TRIP_3(0.3), \
    .SCHMITT_0(100.0), .SCHMITT_1(100.0), .SCHMITT_2(200.0), .SCHMITT_3(1000.0)

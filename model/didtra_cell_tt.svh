// Generated from the model_ts bench's block simulations by `make model-params`, which ran
// signoff sim signoff/didtra.toml model_ts --corner tt -j 2 --out build/model_params
// Do not edit: run `make model-params` again.
`define DIDTRA_CELL_PARAMETERS \
    .VDD(1.8), \
    .CF_LOW(15), \
    .CF_MID(40), \
    .CF_HIGH(80), \
    .DVO_LOW(0.177933), \
    .DVO_MID(0.191937), \
    .DVO_HIGH(0.211684), \
    .G5_COUPLING(0.534413795), \
    .G5_STEP(0.00692749115), \
    .Q5_SLOPE(0.0507300925), \
    .Q5_ZERO(3.34619769), \
    .MIRROR_GAIN(0.6), \
    .START_FAST(57.7185721), \
    .START_FINE(42.2446537), \
    .LOAD_FAST(139.429524), \
    .LOAD_FINE(776.456999), \
    .VL_TO_G5_FAST(0.00263689632), \
    .VL_TO_G5_FINE(0.0128169784), \
    .KICK_SHARE(0.229393574), \
    .TRIP_0(0.866090323), \
    .TRIP_1(0.865209385), \
    .TRIP_2(0.855824735), \
    .TRIP_3(0.379169065), \
    .SCHMITT_0(104.177605), \
    .SCHMITT_1(111.796381), \
    .SCHMITT_2(116.419921), \
    .SCHMITT_3(1455.46541)

// Generated from the model_ts bench's block simulations by `make model-params`, which ran
// signoff sim signoff/didtra.toml model_ts --corner tt -j 2 --out build/model_params
// Do not edit: run `make model-params` again.
`define DIDTRA_CELL_PARAMETERS \
    .VDD(1.8), \
    .CF_LOW(15), \
    .CF_MID(40), \
    .CF_HIGH(80), \
    .DVO_LOW(0.17771), \
    .DVO_MID(0.191741), \
    .DVO_HIGH(0.211526), \
    .G5_COUPLING(0.534894724), \
    .G5_STEP(0.00703994187), \
    .Q5_SLOPE(0.0506192683), \
    .Q5_ZERO(3.27586068), \
    .MIRROR_GAIN(0.6), \
    .START_FAST(57.6064831), \
    .START_FINE(42.182015), \
    .LOAD_FAST(139.426104), \
    .LOAD_FINE(776.183573), \
    .VL_TO_G5_FAST(0.00264333557), \
    .VL_TO_G5_FINE(0.0128456431), \
    .KICK_SHARE(0.22939358), \
    .TRIP_0(0.866222679), \
    .TRIP_1(0.8651572), \
    .TRIP_2(0.855898433), \
    .TRIP_3(0.379147515), \
    .SCHMITT_0(105.166213), \
    .SCHMITT_1(112.725881), \
    .SCHMITT_2(118.057427), \
    .SCHMITT_3(1451.90954)

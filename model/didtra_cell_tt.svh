// Generated from the model_ts bench's block simulations by `make model-params`, which ran
// signoff sim signoff/didtra.toml model_ts --corner tt -j 2 --out build/model_params
// Do not edit: run `make model-params` again.
`define DIDTRA_CELL_PARAMETERS \
    .VDD(1.8), \
    .CF_LOW(15), \
    .CF_MID(40), \
    .CF_HIGH(80), \
    .DVO_LOW(0.177692), \
    .DVO_MID(0.191722), \
    .DVO_HIGH(0.211508), \
    .G5_COUPLING(0.534451147), \
    .G5_STEP(0.00693437096), \
    .Q5_SLOPE(0.0507178827), \
    .Q5_ZERO(3.3452078), \
    .MIRROR_GAIN(0.6), \
    .START_FAST(57.6952575), \
    .START_FINE(41.0481631), \
    .LOAD_FAST(139.462963), \
    .LOAD_FINE(780.554729), \
    .VL_TO_G5_FAST(0.00263709824), \
    .VL_TO_G5_FINE(0.0128744564), \
    .KICK_SHARE(0.229393574), \
    .TRIP_0(0.866355187), \
    .TRIP_1(0.865265401), \
    .TRIP_2(0.855982346), \
    .TRIP_3(0.379197695), \
    .SCHMITT_0(113.225164), \
    .SCHMITT_1(110.269753), \
    .SCHMITT_2(118.676842), \
    .SCHMITT_3(1446.64453)

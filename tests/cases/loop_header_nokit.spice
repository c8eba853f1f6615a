* loop_header_nokit: a corner header whose model file does not exist
.include nokit_models.spice
.temp 27
.param vdd=1.8

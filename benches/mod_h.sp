firstcascade whole modulator, mode H, DC +0.3 FS
* ------------------------------------------------------------------------------
* mod_h.sp    DC conversion on transistors at 2.048 MHz
* ------------------------------------------------------------------------------

.param fclk       = 2.048meg
.param xin        = 0.3
.param mode_level = {vdd}

.include $ROOT/benches/mod_bench.inc

.end

firstcascade whole modulator, mode L, DC -0.3 FS
* ------------------------------------------------------------------------------
* mod_l.sp    DC conversion on transistors at 128 kHz
* ------------------------------------------------------------------------------

.param fclk       = 128k
.param xin        = -0.3
.param mode_level = 0

.include $ROOT/benches/mod_bench.inc

.end

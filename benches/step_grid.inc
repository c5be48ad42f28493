* ------------------------------------------------------------------------------
* step_grid.inc    breakpoints through the phase switching after each CLK edge
* ------------------------------------------------------------------------------

* The kit's OSDI transistor models apply no voltage limiting, and ngspice's
* OSDI loader evaluates them at the last Newton iterate, so the retry of a
* failed step starts, as far as its source shows, where the failed one
* ended. A trial step across a whole gate transition ran Newton away to NaN
* and stopped the run with a timestep too small. The sources below drive
* nothing but their own 1 Gohm loads. Each adds breakpoints 0.5 ns apart,
* and together they make a grid from 1 ns to 16.5 ns after every CLK edge,
* where fc_clockgen and the comparators switch, so that no trial step there
* is longer than 0.5 ns. Between the edges the truncation error alone sets
* the step.
*
* t0     the first CLK edge
* half   half the clock period, from one CLK edge to the next
* count  how many CLK edges get a grid; 0 for every edge to the end of the run

.subckt bench_step_grid ref params: t0=0 half=1u count=0
Vg0  g0 ref pulse(0 1 {t0 + 1n} 0.5n 0.5n 0.5n {half} {count})
Rg0  g0 ref 1g
Vg1  g1 ref pulse(0 1 {t0 + 3n} 0.5n 0.5n 0.5n {half} {count})
Rg1  g1 ref 1g
Vg2  g2 ref pulse(0 1 {t0 + 5n} 0.5n 0.5n 0.5n {half} {count})
Rg2  g2 ref 1g
Vg3  g3 ref pulse(0 1 {t0 + 7n} 0.5n 0.5n 0.5n {half} {count})
Rg3  g3 ref 1g
Vg4  g4 ref pulse(0 1 {t0 + 9n} 0.5n 0.5n 0.5n {half} {count})
Rg4  g4 ref 1g
Vg5  g5 ref pulse(0 1 {t0 + 11n} 0.5n 0.5n 0.5n {half} {count})
Rg5  g5 ref 1g
Vg6  g6 ref pulse(0 1 {t0 + 13n} 0.5n 0.5n 0.5n {half} {count})
Rg6  g6 ref 1g
Vg7  g7 ref pulse(0 1 {t0 + 15n} 0.5n 0.5n 0.5n {half} {count})
Rg7  g7 ref 1g
.ends bench_step_grid

* Breakpoints 10 ns apart through the supply ramp, from t = 0 to tend. With
* trapezoidal integration the whole modulator stopped in the ramp at 30 ns
* and 122 ns steps, near 0.4 V of supply.

.subckt bench_ramp_grid ref params: tend=5u
Vr0  r0 ref pulse(0 1 0 10n 10n 10n 40n {ceil(tend/40n)})
Rr0  r0 ref 1g
.ends bench_ramp_grid

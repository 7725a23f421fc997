* QUADRATURE CLOCKS
* CK180 and CK270 start high and fall first, so every phase is already in its steady
* state at t = 0 and no runt pulse reaches the interpolators.

.subckt bench_clocks CK0 CK90 CK180 CK270 period=125p edge=25p low=0.25 high={vdd} start=0
V0 S0 0 pulse({low} {high} {start} {edge} {edge} {period/2 - edge} {period})
V90 S90 0 pulse({low} {high} {start + period/4} {edge} {edge} {period/2 - edge} {period})
V180 S180 0 pulse({high} {low} {start} {edge} {edge} {period/2 - edge} {period})
V270 S270 0 pulse({high} {low} {start + period/4} {edge} {edge} {period/2 - edge} {period})

* source impedance
R0 S0 CK0 50
R90 S90 CK90 50
R180 S180 CK180 50
R270 S270 CK270 50
.ends bench_clocks

* Behavioural stand-in of a comparator on a falling ramp, with a planted trip delay
.param vdd=1.8 slope=9meg start=10n planted_delay=0.5n

* RAMP, 9 mV/ns from VDD
VDD vdd 0 {vdd}
VIN in 0 PWL(0 {vdd} {start} {vdd} {start + vdd / slope} 0)

* COMPARATOR
* The edge is a tanh 2 mV wide, so that it stays smooth for the solver and
* passes VDD/2 exactly when the input does.
BCMP raw 0 V = {vdd / 2} * (1 + tanh((V(vdd) / 2 - V(in)) / 2m))

* PLANTED DELAY
* A lossless line driven by an ideal source into its own impedance delays
* the edge without a reflection.
TDLY raw 0 out 0 Z0=50 TD={planted_delay}
RLOAD out 0 50

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 20p 130n 0 20p
wrdata comparator.data v(in) v(out)
quit
.endc
.end

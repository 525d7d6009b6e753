* Two tones of 0.1 V at 1.00 and 1.01 GHz through y = x - 2 x^3 (a behavioural test fixture, not IP):
* fundamental 0.1 - (9/4) 2 0.1^3 = 0.0955 V, third-order products (3/4) 2 0.1^3 = 1.5 mV each,
* so IIP3 = Pin + 10 log10(0.0955 / 0.0015) = Pin + 18.039 dB
v1 x m dc 0 sin(0 0.1 1.00e9)
v2 m 0 dc 0 sin(0 0.1 1.01e9)
bout out 0 v = v(x) - 2 * v(x) * v(x) * v(x)
* one 100 ns beat period, steps of at most 20 ps (under 1/40 of a period); tight Newton tolerances so
* that the behavioural source is solved to far better than the 1.5 mV products
.options reltol=1e-7 vntol=1e-12
.control
tran 20p 100n 0 20p
write rf_twotone.raw v(out)
.endc
.end

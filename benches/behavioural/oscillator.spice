* Behavioural stand-ins for v_to_i and ring, for loop bring-up benches only
* The ring is a quadrature oscillator whose frequency is 800 MHz at 0.9 V in band 8, with g = 0.2 per volt
.subckt v_to_i vdd vss control enable starve_p starve_n
bn starve_n vss v = v(control, vss)
bp starve_p vss v = v(enable, vss)
.ends v_to_i

.subckt ring vdd vss starve_p starve_n band0 band1 band2 band3 out_p out_n
.param fband=800e6
bfrequency omega vss v = 6.2831853e-9 * fband * (1 + 0.2 * (v(starve_n) - 0.9))
bx vss x i = -v(omega) * v(y) + 0.05 * v(x) * (1 - v(x)*v(x) - v(y)*v(y))
by vss y i = v(omega) * v(x) + 0.05 * v(y) * (1 - v(x)*v(x) - v(y)*v(y))
cx x vss 1n
cy y vss 1n
bp out_p vss v = 0.9 * (1 + tanh(6 * v(x)))
bn out_n vss v = 0.9 * (1 - tanh(6 * v(x)))
.ic v(x)=1 v(y)=0
.ends ring

* fitted stand-in: quadrature phase state, frequency from band code and vbn (taken as vctrl)
.subckt ring_core vdd vss vbn vbp band3 band2 band1 band0 inj s0p s0n s1p s1n s2p s2n s3p s3n
+ f_low=366e6 f_band=42e6 kvco=100e6 pull=5.6e8

* band code and free-running frequency
Bcode code 0 V = u(V(band3)-V(vdd)/2)*8 + u(V(band2)-V(vdd)/2)*4 + u(V(band1)-V(vdd)/2)*2 + u(V(band0)-V(vdd)/2)
Rcode code 0 1meg
Bomega omega 0 V = V(run) * 2*pi*(f_low + f_band*V(code) + kvco*(V(vbn)-0.45)) * 1e-9
Romega omega 0 1meg
* the phase holds still until 0.1 ns: a turning phase kept ngspice's transient operating point from ever settling
Vrun run 0 pwl(0 0 0.1n 0 0.2n 1)

* injection pull toward the s1 crossing while inj is high
Bgate gate 0 V = 0.5*(1 + tanh((V(inj)-2.0)/0.1))
Rgate gate 0 1meg
Bpull pullrate 0 V = -pull*1e-9 * V(gate) * 2*(-0.7071*V(x) + 0.7071*V(y))*(-0.7071*V(y) - 0.7071*V(x))
Rpull pullrate 0 1meg

* phase state on 1 nF integrators, amplitude held at 1
Cx x 0 1n
Cy y 0 1n
.ic v(x)=1 v(y)=0
Bx 0 x I = 1e-9*(-(V(omega)*1e9 + V(pullrate)*1e9)*V(y) + 1e9*(1 - V(x)*V(x) - V(y)*V(y))*V(x))
By 0 y I = 1e-9*((V(omega)*1e9 + V(pullrate)*1e9)*V(x) + 1e9*(1 - V(x)*V(x) - V(y)*V(y))*V(y))

* outputs at 0, 45, 90 and 135 degrees
Bs0p s0p 0 V = V(vdd) - 0.2 + 0.2*tanh(3*V(x))
Bs0n s0n 0 V = V(vdd) - 0.2 - 0.2*tanh(3*V(x))
Bs1p s1p 0 V = V(vdd) - 0.2 + 0.2*tanh(3*(0.7071*V(x) + 0.7071*V(y)))
Bs1n s1n 0 V = V(vdd) - 0.2 - 0.2*tanh(3*(0.7071*V(x) + 0.7071*V(y)))
Bs2p s2p 0 V = V(vdd) - 0.2 + 0.2*tanh(3*V(y))
Bs2n s2n 0 V = V(vdd) - 0.2 - 0.2*tanh(3*V(y))
Bs3p s3p 0 V = V(vdd) - 0.2 + 0.2*tanh(3*(-0.7071*V(x) + 0.7071*V(y)))
Bs3n s3n 0 V = V(vdd) - 0.2 - 0.2*tanh(3*(-0.7071*V(x) + 0.7071*V(y)))
Rinj inj 0 100meg
.ends

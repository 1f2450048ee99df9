* fitted stand-in: n_sel-scaled source and sink, hold through 10 kohm
.subckt charge_pump vdd vss up upb dn dnb boost n_sel1 n_sel0 pump_en hold vhold vctrl unit=2.153e-6 boost_ratio=2.03
Bunits units 0 V = (5 + u(V(n_sel0)-0.9) + 2*u(V(n_sel1)-0.9)) * (1 + boost_ratio*u(V(boost)-0.9)) * u(V(pump_en)-0.9)
Runits units 0 1meg
Bpump 0 vctrl I = unit*V(units)*(u(V(up)-0.9) - u(V(dn)-0.9))
Bhold 0 vctrl I = u(V(hold)-0.9)*(V(vhold)-V(vctrl))/10e3
.ends

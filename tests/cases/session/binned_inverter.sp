* binned inverter for session tests
.param lpar=1.5e-6
.model nch.1 nmos level=54 version=4.5 lmin=1e-6 lmax=2e-6 wmin=1e-6 wmax=1e-5
.model pch.1 pmos level=54 version=4.5 lmin=1e-6 lmax=2e-6 wmin=1e-6 wmax=1e-5
m1 y a 0 0 nch l={lpar} w=2e-6
m2 y a vdd vdd pch l={lpar} w=4e-6
vdd vdd 0 1.8
va a 0 pwl(0 0 1n 0 1.2n 1.8)
cl y 0 10f
vrb0 rb0 0 dc {lpar}
.control
{control}
quit
.endc
.end

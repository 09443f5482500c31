* corner tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
.param wire=1.0
.param wire_out=1.0
.param cnet=1.5e-16
.param cdfin=2.5e-17
.param cgfin=2e-17
.param sigvt=0.011

.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=3
Nn y a vss vss nmos_lvt l=20n nfin=3
.ends
Vdd vdd 0 {vdd}
Va a 0 pulse(0 {vdd} 10p 5p 5p 40p 100p)
X1 a y vdd 0 inv
C1 y 0 1f
.tran 0.5p 300p
.control
run
write out.raw v(a) v(y)
.endc
.end

* placeholder
.subckt bias iref nb vdd vss
N1 iref iref vss vss nmos_lvt l=20n nfin=10
.ends

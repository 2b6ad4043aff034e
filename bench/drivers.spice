* Bench drivers: clock edges from a source through two FinFET inverters.

.subckt clkdrv vdd vss in out
Np1 mid in vdd vdd pmos_rvt nfin=2 l=21n
Nn1 mid in vss vss nmos_rvt nfin=2 l=21n
Np2 out mid vdd vdd pmos_rvt nfin=4 l=21n
Nn2 out mid vss vss nmos_rvt nfin=4 l=21n
.ends

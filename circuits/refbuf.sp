* refbuf: reference squarer and buffer
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt refbuf refin ref en vdd vss

* input gate, passes refin while en is high
Nmp1 n1 refin vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; small input load on the pad net
Nmp2 n1 en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nmn1 n1 refin n2 vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; stacked pair, sized as the p side
Nmn2 n2 en vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

* taper
Nmp3 n3 n1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; fanout near 2
Nmn3 n3 n1 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nmp4 n4 n3 vdd vdd pmos_rvt l=20n nfin=5 delvtrand={mismatch*agauss(0,0.0143,1)} ; fanout near 3
Nmn4 n4 n3 vss vss nmos_rvt l=20n nfin=5 delvtrand={mismatch*agauss(0,0.0143,1)}
Nmp5 ref n4 vdd vdd pmos_rvt l=20n nfin=14 delvtrand={mismatch*agauss(0,0.0086,1)} ; mux, detector, pump clock and logic, about 30 fins and 30 um
Nmn5 ref n4 vss vss nmos_rvt l=20n nfin=14 delvtrand={mismatch*agauss(0,0.0086,1)}

* wire loads
Cw_n1 n1 vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um
Cw_n2 n2 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_n3 n3 vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um
Cw_n4 n4 vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um
.ends refbuf

* spine_driver: line receiver, taper and segment driver (inverting)
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt spine_driver in out vdd vss

* receiver at the line end
Nmp1 rx in vdd vdd pmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; p/n 1.25 puts the threshold near mid-rail
Nmn1 rx in vss vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.0113,1)} ; 8 fins to hold threshold offset near 8 mV

* taper, fanout near 4
Nmp2 taper1 rx vdd vdd pmos_slvt l=20n nfin=40 delvtrand={mismatch*agauss(0,0.00506,1)} ; fanout 4
Nmn2 taper1 rx vss vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,0.00566,1)}
Nmp3 taper2 taper1 vdd vdd pmos_slvt l=20n nfin=150 delvtrand={mismatch*agauss(0,0.00261,1)} ; fanout 4
Nmn3 taper2 taper1 vss vss nmos_slvt l=20n nfin=120 delvtrand={mismatch*agauss(0,0.00292,1)}
Nmp4 pre taper2 vdd vdd pmos_slvt l=20n nfin=560 delvtrand={mismatch*agauss(0,0.00135,1)} ; fanout 4
Nmn4 pre taper2 vss vss nmos_slvt l=20n nfin=450 delvtrand={mismatch*agauss(0,0.00151,1)}

* segment driver, about 7 ohm at mid-swing at ss
Nmp5 out pre vdd vdd pmos_slvt l=20n nfin=2000 delvtrand={mismatch*agauss(0,0.000716,1)} ; strong source for the reflection, fast edges
Nmn5 out pre vss vss nmos_slvt l=20n nfin=1600 delvtrand={mismatch*agauss(0,0.000800,1)} ; strong source for the reflection, fast edges

* wire loads
Cw_in in vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_rx rx vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um
Cw_taper1 taper1 vss {0.15f + wire_scale*(0.2f + 4*0.2f)} ; 2 pins, 4 um
Cw_taper2 taper2 vss {0.15f + wire_scale*(0.2f + 8*0.2f)} ; 2 pins, 8 um
Cw_pre pre vss {0.15f + wire_scale*(0.2f + 25*0.2f)} ; 2 pins, 25 um along the driver fingers
Cw_out out vss {0.15f + wire_scale*(25*0.2f)} ; drain strap, 25 um to the line
.ends spine_driver

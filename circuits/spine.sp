* spine: three driven segments and the far-end receiver
* duty-cycle correction by reflection, after "A 5GHz Duty-Cycle Correcting Clock Distribution
* Network for the POWER6 Microprocessor" (ISSCC Digest of Technical Papers, paper 21.3)
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt spine in out vdd vss

* segments
Xdrive1 in drive1 vdd vss spine_driver
Xline1 drive1 far1 vss spine_line
Xdrive2 far1 drive2 vdd vss spine_driver
Xline2 drive2 far2 vss spine_line
Xdrive3 far2 drive3 vdd vss spine_driver
Xline3 drive3 far3 vss spine_line

* far-end receiver, equal to the driver's own
Nmp1 out far3 vdd vdd pmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; as spine_driver receiver
Nmn1 out far3 vss vss nmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.0113,1)} ; as spine_driver receiver

* wire loads
Cw_far3 far3 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
.ends spine

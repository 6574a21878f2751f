* vbias: filter voltage to starving current, fixed part plus tuned part
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt vbias vctrl en vbp vbn vdd vss

* enable inverter
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; static control
Nenn enb en vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}

* mid-rail reference for the fixed part
* vref follows vdd/2, which is also where the tuned pair balances, so the fixed and
* tuned currents come from alike devices at alike bias and track over corners.
* The divider's noise reaches Nfix's gate unfiltered, so we keep its resistance low
* rather than put a capacitor on vref, which would slow the wake from standby.
Rref1 vdd vref {5k*res_scale} ; 5 k leaves its noise below that of the bias devices
Rref2 vref vrx {5k*res_scale} ; equal to Rref1 for vdd/2
Nrefe vrx en vss vss nmos_slvt l=20n nfin=40 delvtrand={mismatch*agauss(0,0.0051,1)} ; cuts the divider while off, 40 fins keep its drop at 10x the current

* current summed in the vbp diode: fixed + n(vctrl) - p(vctrl)
* The p device takes current away as vctrl falls, which keeps the slope up at the
* low end where the n device is in weak inversion.
Ndp vbp vbp vdd vdd pmos_slvt l=40n nfin=40 delvtrand={mismatch*agauss(0,0.0036,1)} ; master for the ring's p starvers
Nfix vbp vref tail vss nmos_slvt l=40n nfin=20 delvtrand={mismatch*agauss(0,0.0051,1)} ; fixed part, 10x the tuned n device
Ntn vbp vctrl tail vss nmos_slvt l=40n nfin=2 delvtrand={mismatch*agauss(0,0.0160,1)} ; tuned part, 2x L for flicker
Ntp vbp vctrl tpe vdd pmos_slvt l=40n nfin=2 delvtrand={mismatch*agauss(0,0.0160,1)} ; tuned part, balances Ntn at mid-rail
Ntaile tail en vss vss nmos_slvt l=20n nfin=32 delvtrand={mismatch*agauss(0,0.0057,1)} ; enable, wide for a small drop
Ntpe tpe enb vdd vdd pmos_slvt l=20n nfin=16 delvtrand={mismatch*agauss(0,0.0080,1)} ; enable, wide for a small drop

* copy to the vbn diode
Npm vbn vbp vdd vdd pmos_slvt l=40n nfin=24 delvtrand={mismatch*agauss(0,0.0046,1)} ; 0.6x Ndp
Ndn vbn vbn vss vss nmos_slvt l=40n nfin=24 delvtrand={mismatch*agauss(0,0.0046,1)} ; master for the ring's n starvers

* off state
Noffp vbp en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; holds the p starvers off
Noffn vbn enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; holds the n starvers off

* wire loads
Cw_enb enb vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um
Cw_vref vref vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_vrx vrx vss {0.15f + wire_scale*(0.2*0.2f)} ; switch node
Cw_tail tail vss {0.15f + wire_scale*(0.5*0.2f)} ; source node, 0.5 um
Cw_tpe tpe vss {0.15f + wire_scale*(0.5*0.2f)} ; source node, 0.5 um
.ends vbias

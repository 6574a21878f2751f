* cpump: charge pump with replica bias and a switched-capacitor current reference
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt cpump up upb dn dnb en ref vctrl vdd vss

* reference voltage, half the supply
Rv1 vdd vr {400k*res_scale}
Rv2 vr vss {400k*res_scale}
Cv vr vss {0.5p*cap_scale}

* switched-capacitor reference, I = Csc*vr*fref
* Csc sets the pump current (Icp = 4*Csc*vdd/2*fref, 20 uA at 46 fF), so it is the
* knob for the loop gain. Csc is charged while ref is low, so the kick on x falls
* half a period away from the pump pulses.
Csc y vss {46f*cap_scale}
Cx x vss {1p*cap_scale}
Nk1p kb ref vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; switch phases
Nk1n kb ref vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nk2p k kb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nk2n k kb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nsw1 x kb y vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; settles 46 fF in well under a half period
Nsw2 y k vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nr1 x vg vdd vdd pmos_rvt l=40n nfin=10 delvtrand={mismatch*agauss(0,0.007155,1)} ; 5x the amplifier load, 5 uA

* reference amplifier, diode loads keep its gain low and x the dominant pole
Na1 ga x at vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,0.016,1)} ; 2x L for offset
Na2 vg vr at vss nmos_lvt l=40n nfin=2 delvtrand={mismatch*agauss(0,0.016,1)}
Na3 ga ga vdd vdd pmos_rvt l=40n nfin=2 delvtrand={mismatch*agauss(0,0.016,1)}
Na4 vg vg vdd vdd pmos_rvt l=40n nfin=2 delvtrand={mismatch*agauss(0,0.016,1)} ; mirror master for the reference device
Rat at vss {50k*res_scale}

* ripple filter and the n-side bias
Rf vg vgf {20k*res_scale}
Cf vgf vss {0.1p*cap_scale}
Nm1 nb vgf vdd vdd pmos_rvt l=40n nfin=10 delvtrand={mismatch*agauss(0,0.007155,1)} ; copy of the reference device
Nm2 nb nb vss vss nmos_rvt l=80n nfin=4 delvtrand={mismatch*agauss(0,0.008,1)} ; n-side master, 5 uA

* enable, the main sources are cut while the replica keeps vrep on vctrl
* With vrep held, the open output switches see almost no drain voltage and leak
* next to nothing into vctrl.
Ne1p enb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; static
Ne1n enb en vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne2 nb en nbm vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; gate pass, static
Ne3 nb enb nbm vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne4 nbm enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; holds the n source off
Ne5 vbp en pbm vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne6 vbp enb pbm vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne7 pbm en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; holds the p source off

* main sources
Nps p pbm vdd vdd pmos_lvt l=80n nfin=32 delvtrand={mismatch*agauss(0,0.002828,1)} ; lvt, and long and wide for matching at the same overdrive
Nns n nbm vss vss nmos_rvt l=80n nfin=16 delvtrand={mismatch*agauss(0,0.004,1)} ; 4x the n master, 20 uA, long and wide for matching

* steering switches, transmission gates so they conduct from 0.2 to 0.5 V
Nu1 p up vctrl vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; 8 fins, matched pairs
Nu2 p upb vctrl vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nu3 p upb vrep vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; dummy path to the replica node
Nu4 p up vrep vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nd1 vctrl dn n vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; copy of the up side
Nd2 vctrl dnb n vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nd3 vrep dnb n vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nd4 vrep dn n vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}

* replica branch, a full copy of the main one with its switches always on
* A full copy rather than a quarter halves the mismatch that the replica adds,
* for 20 uA more from each rail.
Npr pr vbp vdd vdd pmos_lvt l=80n nfin=32 delvtrand={mismatch*agauss(0,0.002828,1)} ; copy of the main source
Nrs1 pr vdd vrep vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; copy of a switch
Nrs2 pr vss vrep vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nrs3 vrep vdd nr vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nrs4 vrep vss nr vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nnr nr nb vss vss nmos_rvt l=80n nfin=16 delvtrand={mismatch*agauss(0,0.004,1)} ; copy of the main source

* replica amplifier, vbp rises when vrep is above vctrl
* Diode loads keep the gain near one, so vrep with Crep is the dominant pole and
* the loop settles within a few hundred ps. A loop gain of about 30 still takes
* the up and down currents to within about 1% of each other. Wide slvt inputs run
* in weak inversion and leave the tail some drain voltage at vctrl = 0.2 V.
Nb1 bd vrep bt vss nmos_slvt l=80n nfin=32 delvtrand={mismatch*agauss(0,0.002828,1)} ; weak inversion down to vctrl = 0.2 V, long for offset
Nb2 vbp vctrl bt vss nmos_slvt l=80n nfin=32 delvtrand={mismatch*agauss(0,0.002828,1)}
Nb3 bd bd vdd vdd pmos_lvt l=320n nfin=8 delvtrand={mismatch*agauss(0,0.002828,1)} ; load on the vrep side, long for offset
Nb4 vbp vbp vdd vdd pmos_lvt l=320n nfin=8 delvtrand={mismatch*agauss(0,0.002828,1)} ; master of the main and replica sources; its offset moves vrep off vctrl, so it is long
Nb5 bt nb vss vss nmos_rvt l=80n nfin=2 delvtrand={mismatch*agauss(0,0.01131,1)} ; tail, half the n master
Crep vrep vss {200f*cap_scale}

* wire loads, gate pins and route length
Cw_vr vr vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_y y vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_x x vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_kb kb vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_k k vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_vg vg vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_ga ga vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_at at vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_vgf vgf vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_nb nb vss {0.15f + wire_scale*(0.3f + 3*0.2f)} ; 3 pins, 3 um
Cw_enb enb vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_nbm nbm vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_vbp vbp vss {0.15f + wire_scale*(0.2f + 3*0.2f)} ; 2 pins, 3 um
Cw_pbm pbm vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_p p vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_n n vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_vrep vrep vss {0.15f + wire_scale*(0.1f + 3*0.2f)} ; 1 pin, 3 um
Cw_pr pr vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_nr nr vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_bd bd vss {0.15f + wire_scale*(0.1f + 1*0.2f)} ; 1 pin, 1 um
Cw_bt bt vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
.ends cpump

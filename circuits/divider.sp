* divider: TSPC divide-by-N and select-pulse generator
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt divider clk rfb nsel0 nsel1 nsel2 injen rst sel div vdd vss

* clock buffers
* The counter takes clkc, which is inverted, so the counter and window flop step on
* the falling clk edge.
Nck1p ck1 clk vdd vdd pmos_slvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; light load on the ring's clk buffer
Nck1n ck1 clk vss vss nmos_slvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nck2p ck2 ck1 vdd vdd pmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; fanout near 2
Nck2n ck2 ck1 vss vss nmos_rvt l=20n nfin=5 delvtrand={mismatch*agauss(0,0.0143,1)}
Nck3p clkc ck2 vdd vdd pmos_rvt l=20n nfin=14 delvtrand={mismatch*agauss(0,0.0086,1)} ; 40 clock pins and 12 um
Nck3n clkc ck2 vss vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)}

* ratio decode, static
* le7 is high for N = 12 to 14 (seven or fewer stages), m6 for N = 12 (six stages).
Nle7pa le7_a nsel2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; static, minimum
Nle7pb le7 nsel1 le7_a vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nle7pc le7 nsel0 le7_a vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nle7na le7 nsel2 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nle7nb le7 nsel1 le7_b vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nle7nc le7_b nsel0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nle7ip le7b le7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; static, minimum
Nle7in le7b le7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nm6pa m6_a nsel2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; static, minimum
Nm6pb m6_b nsel1 m6_a vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nm6pc m6 nsel0 m6_b vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nm6na m6 nsel2 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nm6nb m6 nsel1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nm6nc m6 nsel0 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nm6ip m6b m6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; static, minimum
Nm6in m6b m6 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}

* reset synchroniser
* rst takes the counter at once, but its release waits for the falling clk edge
* that follows it, so the count starts cleanly one edge later.
Nrsp1 rsa rst vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; rst arrives about 60 ps before the edge
Nrsp1k rsx clkc rsa vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nrsn1 rsx rst vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nrsp2 rsy clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nrsn2 rsy rsx rsm vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nrsn2k rsm clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nrsp3 rsn rsy vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nrsn3k rsn clkc rso vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nrsn3 rso rsy vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nrsip rs rsn vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; keeps the ten reset gates off the dynamic node
Nrsirp rs rstb vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nrsin rs rsn rsc vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; two-high stack
Nrsirn rsc rstb vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)}
Nrsbip rsb rs vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; twelve reset gates, 12 um
Nrsbin rsb rs vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}

* feedback: fbn = !q7 | (nsel0 & q6), odd ratios take the last two stages
Nfypa fby nsel0 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; fanout near 2
Nfypb fby q6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nfyna fby nsel0 fy_m vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nfynb fy_m q6 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nfnpa fbn q7 vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; drives c0, a mux and fbi in one clock period
Nfnpb fbn fby vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nfnna fbn q7 fn_m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; two-high stack
Nfnnb fn_m fby vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nfbip fb fbn vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; one mux input
Nfbin fb fbn vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}

* entry muxes: the ring of stages starts at c0, c1 or c2
Nm1fn d1 le7 fb vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; pass gate into a 2-fin input
Nm1fp d1 le7b fb vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nm1sn d1 le7b q0 vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nm1sp d1 le7 q0 vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nm2fn d2 m6 fbn vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; pass gate into a 2-fin input
Nm2fp d2 m6b fbn vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nm2sn d2 m6b q1 vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nm2sp d2 m6 q1 vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

* counter, eight TSPC stages of a twisted ring on clkc
* Every stage inverts, so q is the count bit in even stages and its inverse in odd
* ones. The reset forces the all-zero state: even stages clear through a NOR first
* stage and odd stages set through a NAND first stage.
* Each output stage has its clock device next to the output. The other order lets the
* output share charge with the stack node every time y precharges, a 40% droop.
Nc0p1 c0a fbn vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; three-high stack, must charge x in half a period
Nc0p1r c0b rs c0a vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc0p1k c0x clkc c0b vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc0n1 c0x fbn vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc0n1r c0x rs vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc0p2 c0y clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; precharge
Nc0n2 c0y c0x c0m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; fast y discharge keeps the output dip small
Nc0n2k c0m clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc0p3 q0 c0y vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; next stage and local logic
Nc0n3k q0 clkc c0o vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; no stronger than needed, as it sets the dip
Nc0n3 c0o c0y vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc1p1 c1a d1 vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; two-high stack each way
Nc1p1r c1a rsb vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc1p1k c1x clkc c1a vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc1n1 c1x d1 c1b vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc1n1r c1b rsb vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc1p2 c1y clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc1n2 c1y c1x c1m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc1n2k c1m clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc1p3 q1 c1y vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc1n3k q1 clkc c1o vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc1n3 c1o c1y vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc2p1 c2a d2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; as c0
Nc2p1r c2b rs c2a vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc2p1k c2x clkc c2b vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc2n1 c2x d2 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc2n1r c2x rs vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc2p2 c2y clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc2n2 c2y c2x c2m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc2n2k c2m clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc2p3 q2 c2y vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc2n3k q2 clkc c2o vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc2n3 c2o c2y vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc3p1 c3a q2 vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; as c1
Nc3p1r c3a rsb vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc3p1k c3x clkc c3a vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc3n1 c3x q2 c3b vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc3n1r c3b rsb vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc3p2 c3y clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc3n2 c3y c3x c3m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc3n2k c3m clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc3p3 q3 c3y vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc3n3k q3 clkc c3o vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc3n3 c3o c3y vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc4p1 c4a q3 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; as c0
Nc4p1r c4b rs c4a vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc4p1k c4x clkc c4b vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc4n1 c4x q3 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc4n1r c4x rs vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc4p2 c4y clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc4n2 c4y c4x c4m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc4n2k c4m clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc4p3 q4 c4y vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc4n3k q4 clkc c4o vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc4n3 c4o c4y vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc5p1 c5a q4 vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; as c1
Nc5p1r c5a rsb vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc5p1k c5x clkc c5a vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc5n1 c5x q4 c5b vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc5n1r c5b rsb vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc5p2 c5y clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc5n2 c5y c5x c5m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc5n2k c5m clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc5p3 q5 c5y vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc5n3k q5 clkc c5o vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc5n3 c5o c5y vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc6p1 c6a q5 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; as c0
Nc6p1r c6b rs c6a vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc6p1k c6x clkc c6b vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc6n1 c6x q5 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc6n1r c6x rs vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc6p2 c6y clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc6n2 c6y c6x c6m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc6n2k c6m clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc6p3 q6 c6y vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc6n3k q6 clkc c6o vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc6n3 c6o c6y vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc7p1 c7a q6 vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; as c1
Nc7p1r c7a rsb vdd vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc7p1k c7x clkc c7a vdd pmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc7n1 c7x q6 c7b vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc7n1r c7b rsb vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nc7p2 c7y clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc7n2 c7y c7x c7m vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc7n2k c7m clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nc7p3 q7 c7y vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc7n3k q7 clkc c7o vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nc7n3 c7o c7y vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

* window flop: win is high for the count before the falling edge that opens the window
Newpa enwb injen vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; static
Newpb enwb rsb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Newna enwb injen ew_m vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Newnb ew_m rsb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Newip enw enwb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; two flop inputs
Newin enw enwb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Ngpa g_a q5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; g = !(q5 | q4), the count N-3
Ngpb g q4 g_a vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Ngna g q5 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Ngnb g q4 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nwp1 wa g vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; as a counter stage
Nwp1e wa enw vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwp1k wx clkc wa vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwn1 wx g wb vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwn1e wb enw vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwp2 wy clkc vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwn2 wy wx wm vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nwn2k wm clkc vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nwp3 wn wy vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwn3k wn clkc wo vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwn3 wo wy vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwip win wn vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; enable latch input, 2 um
Nwin win wn vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

* window bound
* Every stage after the first is reset by the start signal itself, so a normal window
* that closes early leaves nothing travelling down the chain. A wave left in a plain
* inverter chain would reach the end a chain delay later and close the next window.
* The chain runs out about 510 ps after sel rises at ff, 570 ps at tt and 705 ps at ss.
* The longest normal window is about 345 ps: the aligned window at 3.75 GHz and a ring
* 6% fast, whose edge the mux holds until the reference comes.
Ntsp1 tsb sel vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; tsb = !(sel & rstb), no timing under reset
Ntsp2 tsb rstb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Ntsn1 tsb sel ts_m vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; light extra load on sel
Ntsn2 ts_m rstb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Ntsip ts tsb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; six reset gates
Ntsin ts tsb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt1p t1 ts vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; first delay stage, resets on its own input
Nt1n t1 ts vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; weak, the falling edge is the timed one
Nt2pa t2_m t1 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; nor with tsb, timed rise through the stack
Nt2pb t2 tsb t2_m vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt2na t2 t1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nt2nb t2 tsb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; reset
Nt3pa t3 t2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; nand with ts, timed fall through the stack
Nt3pb t3 ts vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; reset
Nt3na t3 t2 t3_m vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt3nb t3_m ts vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt4pa t4_m t3 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt4pb t4 tsb t4_m vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt4na t4 t3 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nt4nb t4 tsb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt5pa t5 t4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nt5pb t5 ts vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt5na t5 t4 t5_m vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt5nb t5_m ts vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt6pa t6_m t5 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt6pb t6 tsb t6_m vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt6na t6 t5 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nt6nb t6 tsb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt7pa t7 t6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nt7pb t7 ts vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt7na t7 t6 t7_m vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt7nb t7_m ts vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nt1c vss t1 vss vss nmos_rvt l=200n nfin=16 delvtrand={mismatch*agauss(0,0.0025,1)} ; MOS load, sets the stage delay
Nt2c vss t2 vss vss nmos_rvt l=200n nfin=16 delvtrand={mismatch*agauss(0,0.0025,1)}
Nt3c vss t3 vss vss nmos_rvt l=200n nfin=16 delvtrand={mismatch*agauss(0,0.0025,1)}
Nt4c vss t4 vss vss nmos_rvt l=200n nfin=16 delvtrand={mismatch*agauss(0,0.0025,1)}
Nt5c vss t5 vss vss nmos_rvt l=200n nfin=16 delvtrand={mismatch*agauss(0,0.0025,1)}
Nt6c vss t6 vss vss nmos_rvt l=200n nfin=16 delvtrand={mismatch*agauss(0,0.0025,1)}

* window clear: setb is low while the bound has run out or injen is low
Nclpa clr injen vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; static or slow inputs, minimum
Nclpb clr t7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nclna clr injen cl_m vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nclnb cl_m t7 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nsbp setb clr vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; set device and the latch foot
Nsbn setb clr vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

* feedback copy and window clock
* The window must not close before the ring's own edge has risen, or a late feedback
* edge meets a falling sel and the mux output throws a runt pulse that the counter
* takes as a cycle. The gate and the latch therefore close on clk and fbd together.
* fbd is the ring's fb (rfb here, as the counter has an fb of its own) behind two
* small inverters, so that the close never comes sooner after a late feedback edge
* than after the reference.
Nfd1p fbdn rfb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; light load on the ring's fb
Nfd1n fbdn rfb vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nfd2p fbd fbdn vdd vdd pmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; select gate and window clock
Nfd2n fbd fbdn vss vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)}
Nwkpa wckb clk vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; wckb = !(clk & fbd)
Nwkpb wckb fbd vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nwkna wckb clk wckb_m vss nmos_slvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nwknb wckb_m fbd vss vss nmos_slvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nwkp wck wckb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; latch clock
Nwkn wck wckb vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

* window enable latch
* enb is win inverted, taken while clk and fbd are both high and held otherwise. A
* latch rather than a flop gives win a whole period to settle (it comes about 80 ps
* after the falling edge at ss, against half a period of 100 ps at 5 GHz), and enb
* moves only while clk and fbd are high, where the select driver ignores it. The one
* exception is the clear: setb low forces enb high at any time and cuts both
* pull-downs, so a window held open by a missing edge still ends.
Nelp1 el_a win vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; input stage, open while wck is high
Nelp1k enb wckb el_a vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Neln1k enb wck el_b vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Neln1 el_b win el_f vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nelf el_f setb vss vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; foot of both pull-downs, off while the window is cleared
Nels enb setb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; clears the window, enb high and sel low
Neip en enb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; keeper loop, minimum
Nein en enb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nekp1 ek_a en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; feedback, closed while wck is low
Nekp1k enb wck ek_a vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nekn1k enb wckb ek_b vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}
Nekn1 ek_b en el_f vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}

* select driver: sel = !(((clk & fbd) | enb) & !rst)
* sel rises one gate after the first of clk and fbd falls while enb is low, and falls
* one gate after both are high again, so the window opens on the mux output's fall and
* closes on the later of the injected edge and the ring's own. The strong pull-up keeps
* the lead over the feedback edge, and the weaker pull-down keeps the window open
* across an early reference edge.
Nrbip rstb rst vdd vdd pmos_slvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; release path to sel and the reset gate
Nrbin rstb rst vss vss nmos_slvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}
Nspk sel clk sel_a vdd pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; window-open edge into the mux, detector and 3 fF
Nspf sel fbd sel_a vdd pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; as Nspk
Nspe sel_a enb vdd vdd pmos_slvt l=20n nfin=14 delvtrand={mismatch*agauss(0,0.0086,1)}
Nspr sel rstb vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; holds sel high under reset
Nsnk sel clk sel_c vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; window-close edge, clk usually the later input
Nsnf sel_c fbd sel_b vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; three-high with rstb
Nsne sel enb sel_b vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)}
Nsnr sel_b rstb vss vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; static in operation, so at the foot

* divided clock, rises with the falling edge that opens the window
Ndvp div q6 vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; weak pmos, so the q6 dips stay off div
Ndvn div q6 vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}

* wire loads
Cw_ck1 ck1 vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um
Cw_fbdn fbdn vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_fbd fbd vss {0.15f + wire_scale*(0.6f + 2*0.2f)} ; 6 pins, 2 um
Cw_wckb wckb vss {0.15f + wire_scale*(0.6f + 1*0.2f)} ; 6 pins, 1 um
Cw_wck wck vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_ck2 ck2 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_clkc clkc vss {0.15f + wire_scale*(4f + 12*0.2f)} ; 40 pins, 12 um
Cw_le7 le7 vss {0.15f + wire_scale*(0.4f + 4*0.2f)} ; 4 pins, 4 um
Cw_le7b le7b vss {0.15f + wire_scale*(0.2f + 4*0.2f)} ; 2 pins, 4 um
Cw_m6 m6 vss {0.15f + wire_scale*(0.4f + 4*0.2f)} ; 4 pins, 4 um
Cw_m6b m6b vss {0.15f + wire_scale*(0.2f + 4*0.2f)} ; 2 pins, 4 um
Cw_rsx rsx vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_rsy rsy vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_rsn rsn vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_rs rs vss {0.15f + wire_scale*(1f + 10*0.2f)} ; 10 pins, 10 um
Cw_rstb rstb vss {0.15f + wire_scale*(0.6f + 2*0.2f)} ; 6 pins, 2 um
Cw_rsb rsb vss {0.15f + wire_scale*(1.2f + 12*0.2f)} ; 12 pins, 12 um
Cw_fby fby vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_q6 q6 vss {0.15f + wire_scale*(0.6f + 3*0.2f)} ; 6 pins, 3 um
Cw_fbn fbn vss {0.15f + wire_scale*(0.4f + 3*0.2f)} ; 4 pins, 3 um
Cw_q7 q7 vss {0.15f + wire_scale*(0.2f + 3*0.2f)} ; 2 pins, 3 um
Cw_fb fb vss {0.15f + wire_scale*(2*0.2f)} ; pass gate, 2 um
Cw_d1 d1 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_q0 q0 vss {0.15f + wire_scale*(1.5*0.2f)} ; pass gate, 1.5 um
Cw_d2 d2 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_q1 q1 vss {0.15f + wire_scale*(1.5*0.2f)} ; pass gate, 1.5 um
Cw_c0x c0x vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_c0y c0y vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_c1x c1x vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_c1y c1y vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_c2x c2x vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_c2y c2y vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_q2 q2 vss {0.15f + wire_scale*(0.2f + 1.5*0.2f)} ; 2 pins, 1.5 um
Cw_c3x c3x vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_c3y c3y vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_q3 q3 vss {0.15f + wire_scale*(0.2f + 1.5*0.2f)} ; 2 pins, 1.5 um
Cw_c4x c4x vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_c4y c4y vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_q4 q4 vss {0.15f + wire_scale*(0.4f + 3*0.2f)} ; 4 pins, 3 um
Cw_c5x c5x vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_c5y c5y vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_q5 q5 vss {0.15f + wire_scale*(0.4f + 3*0.2f)} ; 4 pins, 3 um
Cw_c6x c6x vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_c6y c6y vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_c7x c7x vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_c7y c7y vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_enwb enwb vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_enw enw vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um
Cw_g g vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_wx wx vss {0.15f + wire_scale*(0.1f + 0.5*0.2f)} ; 1 pin, 0.5 um
Cw_wy wy vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_wn wn vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_win win vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um
Cw_enb enb vss {0.15f + wire_scale*(0.5f + 1*0.2f)} ; 5 pins, 1 um
Cw_en en vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_le7_a le7_a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_le7_b le7_b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_m6_a m6_a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_m6_b m6_b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rsa rsa vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rsm rsm vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rso rso vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rsc rsc vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_fy_m fy_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_fn_m fn_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c0a c0a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c0b c0b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c0m c0m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c0o c0o vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c1a c1a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c1b c1b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c1m c1m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c1o c1o vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c2a c2a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c2b c2b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c2m c2m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c2o c2o vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c3a c3a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c3b c3b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c3m c3m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c3o c3o vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c4a c4a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c4b c4b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c4m c4m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c4o c4o vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c5a c5a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c5b c5b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c5m c5m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c5o c5o vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c6a c6a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c6b c6b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c6m c6m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c6o c6o vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c7a c7a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c7b c7b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c7m c7m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_c7o c7o vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_ew_m ew_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_g_a g_a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_wa wa vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_wb wb vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_wm wm vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_wo wo vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_el_a el_a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_el_b el_b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_ek_a ek_a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_ek_b ek_b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sel_a sel_a vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sel_b sel_b vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sel_c sel_c vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_wckb_m wckb_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_tsb tsb vss {0.15f + wire_scale*(0.8f + 3*0.2f)} ; 8 pins, 3 um
Cw_ts ts vss {0.15f + wire_scale*(0.8f + 3*0.2f)} ; 8 pins, 3 um
Cw_ts_m ts_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_t1 t1 vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_t2 t2 vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_t3 t3 vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_t4 t4 vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_t5 t5 vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_t6 t6 vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_t7 t7 vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_t2_m t2_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_t3_m t3_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_t4_m t4_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_t5_m t5_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_t6_m t6_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_t7_m t7_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_clr clr vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_cl_m cl_m vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_setb setb vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um
Cw_el_f el_f vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
.ends divider
